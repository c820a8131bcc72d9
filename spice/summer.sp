* TAP DAC
* Sign and 5-bit magnitude steered into the summer load by the tap data. Every magnitude bit
* is split into two halves that always flow into pair A or pair B. An unused bit sends one half
* to each pair, so it adds nothing differentially and the output common mode never moves with
* the code. Positive sign with dp high pulls outn down (outp - outn > 0).
.subckt tap_dac dp dn sign mag0 mag1 mag2 mag3 mag4 outp outn nbias vcc vdd vss

* DATA PAIRS
xqap outn dp ea vss npn13G2 Nx=1  $ pair A, straight
xqan outp dn ea vss npn13G2 Nx=1
xqbp outp dp eb vss npn13G2 Nx=1  $ pair B, crossed
xqbn outn dn eb vss npn13G2 Nx=1

* CASCODES
* Bases on vdd put both steering nodes near 0.4 V at every corner, so the nMOS DAC below
* never sees more than vdd.
xqca ea vdd sa vss npn13G2 Nx=1
xqcb eb vdd sb vss npn13G2 Nx=1

* REFERENCE
xref pref nbias vss cml_tail k=1
xmpd pref pref vdd vdd sg13_lv_pmos w=8u l=1u ad=2.7p as=2.7p pd=17u ps=17u  $ 100 uA at 0.2 V overdrive
xmpo nref pref vdd vdd sg13_lv_pmos w=8u l=1u ad=2.7p as=2.7p pd=17u ps=17u
xmnd nref nref vss vss sg13_lv_nmos w=4u l=2u m=18 ad=1.4p as=1.4p pd=8.7u ps=8.7u  $ 18 half units: h = 5.6 uA, 0.83 mV LSB into 75 ohm

* INVERTERS
xsignb signb sign vdd vss tap_inv
xmagb0 magb0 mag0 vdd vss tap_inv
xmagb1 magb1 mag1 vdd vss tap_inv
xmagb2 magb2 mag2 vdd vss tap_inv
xmagb3 magb3 mag3 vdd vss tap_inv
xmagb4 magb4 mag4 vdd vss tap_inv

* MAGNITUDE BITS
xbit0 sa sb sign signb mag0 magb0 nref vss tap_bit units=1
xbit1 sa sb sign signb mag1 magb1 nref vss tap_bit units=2
xbit2 sa sb sign signb mag2 magb2 nref vss tap_bit units=4
xbit3 sa sb sign signb mag3 magb3 nref vss tap_bit units=8
xbit4 sa sb sign signb mag4 magb4 nref vss tap_bit units=16
.ends tap_dac

* ONE MAGNITUDE BIT, two halves of units half units
* Half p goes to A unless the bit is on with negative sign, half n goes to B unless the bit is
* on with positive sign. Switches scale with units, so every bit drops the same 10 mV or so.
.subckt tap_bit sa sb sign signb mag magb nref vss units=1
xmsp dp nref vss vss sg13_lv_nmos w=4u l=2u m={units} ad=1.4p as=1.4p pd=8.7u ps=8.7u  $ half unit, matches the reference
xmsn dn nref vss vss sg13_lv_nmos w=4u l=2u m={units} ad=1.4p as=1.4p pd=8.7u ps=8.7u

xpa1 sa sign dp vss sg13_lv_nmos w=1u l=0.13u m={units} ad=0.34p as=0.34p pd=2.7u ps=2.7u
xpa2 sa magb dp vss sg13_lv_nmos w=1u l=0.13u m={units} ad=0.34p as=0.34p pd=2.7u ps=2.7u
xpb1 sb mag pm vss sg13_lv_nmos w=1u l=0.13u m={units} ad=0.34p as=0.34p pd=2.7u ps=2.7u
xpb2 pm signb dp vss sg13_lv_nmos w=1u l=0.13u m={units} ad=0.34p as=0.34p pd=2.7u ps=2.7u

xna1 sa mag nm vss sg13_lv_nmos w=1u l=0.13u m={units} ad=0.34p as=0.34p pd=2.7u ps=2.7u
xna2 nm sign dn vss sg13_lv_nmos w=1u l=0.13u m={units} ad=0.34p as=0.34p pd=2.7u ps=2.7u
xnb1 sb signb dn vss sg13_lv_nmos w=1u l=0.13u m={units} ad=0.34p as=0.34p pd=2.7u ps=2.7u
xnb2 sb magb dn vss sg13_lv_nmos w=1u l=0.13u m={units} ad=0.34p as=0.34p pd=2.7u ps=2.7u
.ends tap_bit

* CODE INVERTER
.subckt tap_inv y a vdd vss
xmp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.2p as=0.2p pd=1.9u ps=1.9u
xmn y a vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.3u ps=1.3u
.ends tap_inv

* SUMMER
.subckt summer inp inn tapap tapan tapbp tapbn tapasign tapamag0 tapamag1 tapamag2 tapamag3
+ tapamag4 tapbsign tapbmag0 tapbmag1 tapbmag2 tapbmag3 tapbmag4 outp outn ibias vcc vdd vss  $ ibias 2 x 100 uA
xbias ibias vss cml_bias n=2  $ 4.7 mA of tails

* GM PAIR
xq1 c1 inp e1 vss npn13G2 Nx=4  $ 2.5 mA, near peak fT
xq2 c2 inn e2 vss npn13G2 Nx=4
xre e1 e2 vss rppd w=2u l=0.73u  $ 129 ohm
xt1 e1 ibias vss cml_tail k=25
xt2 e2 ibias vss cml_tail k=25

* CASCODES
* The cascode keeps the gm pair under vce_max at ff_cold and takes its Miller capacitance off
* the output. Its base sits 0.35 V under vcc, which leaves the gm pair about 0.5 V at ss_hot.
xq3 outn vcb c1 vss npn13G2 Nx=1
xq4 outp vcb c2 vss npn13G2 Nx=1
xrcb vcc vcb vss rppd w=1u l=6.54u  $ 1.75 kohm at 200 uA
xtcb vcb ibias vss cml_tail k=2
xccb vcb vcc cap_cmim w=12u l=12u

* LOADS
xrlp vcc outp vss rppd w=4u l=0.895u  $ 75 ohm, sets the output pole and the 0.83 mV tap LSB
xrln vcc outn vss rppd w=4u l=0.895u

* TAPS
xtapa tapap tapan tapasign tapamag0 tapamag1 tapamag2 tapamag3 tapamag4 outp outn ibias vcc vdd vss tap_dac
xtapb tapbp tapbn tapbsign tapbmag0 tapbmag1 tapbmag2 tapbmag3 tapbmag4 outp outn ibias vcc vdd vss tap_dac
.ends summer
