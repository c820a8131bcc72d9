* TAP DAC
* Every magnitude bit is split into two halves, and both halves always flow through pair A or
* pair B. A bit that is off sends one half to each pair, so it adds nothing differentially and
* the output common mode stays put whatever the code. Positive sign with dp high pulls outn down
* (outp - outn > 0).
.subckt tap_dac dp dn sign mag0 mag1 mag2 mag3 mag4 outp outn nbias vcc vdd vss

* DATA PAIRS
xqap outn dp ea vss npn13G2 Nx=1  $ pair A, straight; up to 0.8 mA, fully switched by 300 mV
xqan outp dn ea vss npn13G2 Nx=1
xqbp outp dp eb vss npn13G2 Nx=1  $ pair B, crossed
xqbn outn dn eb vss npn13G2 Nx=1

* CASCODES
* Bases on vdd hold both steering nodes near 0.4 V at every corner, so the nMOS DAC below never
* sees more than vdd. A cascode left without current floats its emitter to about 0.8 V.
xqca ea vdd sa vss npn13G2 Nx=1  $ smallest collector on the data pair emitters
xqcb eb vdd sb vss npn13G2 Nx=1

* REFERENCE
xref pref nbias vss cml_tail k=1  $ 100 uA copy of the summer bias
xmpd pref pref vdd vdd sg13_lv_pmos w=60u l=0.3u ad=20p as=20p pd=121u ps=121u  $ leaves the reference npn 0.3 V at ss_hot
xmpo nref pref vdd vdd sg13_lv_pmos w=60u l=0.3u ad=20p as=20p pd=121u ps=121u
xmnd nref nref vss vss sg13_lv_nmos w=4u l=2u m=8 ad=1.4p as=1.4p pd=8.7u ps=8.7u  $ 8 half units: 12.5 uA each, 1.0 mV LSB into 40 ohm

* START-UP KICK
* The line carries 70 unit gates and charges from xmnd alone for about 25 ns. Here a copy of
* xmpo's current is set against a copy of xmnd's. While the line is short, the excess flows
* through xclamp into nref, and xkick mirrors twelve times that excess into nref too, so the
* kick fades as the line nears its level instead of overshooting it. Once the nref copy wins,
* the sense node falls, the inverter adds xhold and the kick gate sits below nref.
xthreshold threshold pref vdd vdd sg13_lv_pmos w=60u l=0.3u ad=20p as=20p pd=121u ps=121u  $ as xmpo: a single 60 um finger, so no smaller device gives a known share of it
xthresholdcas sense vss threshold vdd sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.7u ps=20.7u  $ keeps the 60 um drain off the sense node
xsense sense nref vss vss sg13_lv_nmos w=4u l=2u m=7 ad=1.4p as=1.4p pd=8.7u ps=8.7u
xsensetrim sense nref vss vss sg13_lv_nmos w=3u l=2u ad=1.02p as=1.02p pd=6.7u ps=6.7u  $ 7.75 units against 8: the sense node sits 0.3 V above nref, so the balance lands on the settled line
xclamp sense sense nref vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xkick vdd sense nref vss sg13_lv_nmos w=4u l=0.13u m=12 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ up to 1.2 mA at power-up; 16 overshot the line by 6 % at tt and 13 % at ff_cold

* HYSTERESIS
* Once the kick is off, three more units join the nref copy, so a code kick must pull the line
* below 72 % of its current before the kick comes back.
xhold hold nref vss vss sg13_lv_nmos w=4u l=2u m=3 ad=1.4p as=1.4p pd=8.7u ps=8.7u
xholdswitch sense kickb hold vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.7u ps=2.7u  $ in the drain, so that the swing of hold cannot reach nref through the gates of xhold
xinvp kickb sense vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.2p as=0.2p pd=1.9u ps=1.9u
xinvn kickb sense vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.3u ps=1.3u

* MAGNITUDE BITS
xbit0 sa sb sign mag0 nref vdd vss tap_bit units=1
xbit1 sa sb sign mag1 nref vdd vss tap_bit units=2
xbit2 sa sb sign mag2 nref vdd vss tap_bit units=4
xbit3 sa sb sign mag3 nref vdd vss tap_bit units=8
xbit4 sa sb sign mag4 nref vdd vss tap_bit units=16
.ends tap_dac

* ONE MAGNITUDE BIT
* Half p goes to A unless the bit is on with negative sign, half n goes to B unless the bit is
* on with positive sign. Each half is `units` half LSBs.
.subckt tap_bit sa sb sign mag nref vdd vss units=1
xmsp dp nref vss vss sg13_lv_nmos w=4u l=2u m={units} ad=1.4p as=1.4p pd=8.7u ps=8.7u  $ 8 um2 a unit for 4 % sigma, weak inversion for headroom
xmsn dn nref vss vss sg13_lv_nmos w=4u l=2u m={units} ad=1.4p as=1.4p pd=8.7u ps=8.7u

xmagb magb mag vdd vss tap_inv
xgpa pa mag magb sign vdd vdd vss tap_sel
xgpb pb pa vdd vss tap_inv
xgna na mag magb sign vss vdd vss tap_sel
xgnb nb na vdd vss tap_inv

xspa sa pa dp vss sg13_lv_nmos w=1u l=0.13u m={units} ad=0.34p as=0.34p pd=2.7u ps=2.7u  $ scaled with units, about 10 mV drop in every bit
xspb sb pb dp vss sg13_lv_nmos w=1u l=0.13u m={units} ad=0.34p as=0.34p pd=2.7u ps=2.7u
xsna sa na dn vss sg13_lv_nmos w=1u l=0.13u m={units} ad=0.34p as=0.34p pd=2.7u ps=2.7u
xsnb sb nb dn vss sg13_lv_nmos w=1u l=0.13u m={units} ad=0.34p as=0.34p pd=2.7u ps=2.7u
.ends tap_bit

* CODE GATES
.subckt tap_inv y a vdd vss
xmp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.2p as=0.2p pd=1.9u ps=1.9u  $ static code, minimum size
xmn y a vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.3u ps=1.3u
.ends tap_inv

* Transmission-gate select (y = s ? a : b). Gates with stacked devices are avoided here, because
* their floating middle nodes kept the operating point from converging.
.subckt tap_sel y s sb a b vdd vss
xmna y s a vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.3u ps=1.3u  $ static code, minimum size
xmpa y sb a vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.2p as=0.2p pd=1.9u ps=1.9u
xmnb y sb b vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.3u ps=1.3u
xmpb y s b vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.2p as=0.2p pd=1.9u ps=1.9u
.ends tap_sel

* SUMMER
.subckt summer inp inn tapap tapan tapbp tapbn tapasign tapamag0 tapamag1 tapamag2 tapamag3
+ tapamag4 tapbsign tapbmag0 tapbmag1 tapbmag2 tapbmag3 tapbmag4 outp outn ibias vcc vdd vss  $ ibias 3 x 100 uA
xbias ibias vss cml_bias n=3  $ 5.4 mA of tails

* GM PAIR
xq1 c1 inp e1 vss npn13G2 Nx=8  $ 2.5 mA, wide to keep its emitter resistance small against RE
xq2 c2 inn e2 vss npn13G2 Nx=8
xre e1 e2 vss rppd w=5u l=0.88u  $ 59 ohm, 2 x RL / 0.891 less the devices for -1.0 dB
xt1 e1 ibias vss cml_tail k=25  $ 2.5 mA a side, linear for 150 mV in
xt2 e2 ibias vss cml_tail k=25

* CASCODES
* The cascode keeps the gm pair under vce_max at ff_cold and takes its Miller capacitance off
* the output. Its base sits 0.35 V under vcc, which leaves the gm pair about 0.45 V at ss_hot.
xq3 outn vcb c1 vss npn13G2 Nx=1  $ near peak fT at 2.5 mA, smallest collector on the output
xq4 outp vcb c2 vss npn13G2 Nx=1
xrcb vcc vcb vss rppd w=1u l=6.54u  $ 1.75 kohm at 200 uA
xrdrop vcb tcb vss rppd w=1u l=15.29u  $ 4 kohm drops 0.8 V, so the tail below stays under vce_max at ff_cold
xtcb tcb ibias vss cml_tail k=2  $ base current of the cascodes moves vcb by 10 % only
xccb vcb vcc cap_cmim w=12u l=12u  $ about 0.2 pF, holds the cascode bases above 1 GHz

* LOADS
xrlp vcc outp vss rppd w=8u l=0.97u  $ 40 ohm against 130 fF of samplers, sets the tap LSB
xrln vcc outn vss rppd w=8u l=0.97u

* TAPS
xtapa tapap tapan tapasign tapamag0 tapamag1 tapamag2 tapamag3 tapamag4 outp outn ibias vcc vdd vss tap_dac
xtapb tapbp tapbn tapbsign tapbmag0 tapbmag1 tapbmag2 tapbmag3 tapbmag4 outp outn ibias vcc vdd vss tap_dac
.ends summer
