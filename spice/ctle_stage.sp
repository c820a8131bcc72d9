* CTLE STAGE
* Each boost bit steers its tail units between a peaking pair and a flat pair that are identical
* at DC, so the DC gain is the same at every code.
.subckt ctle_stage inp inn outp outn loadp loadn boost0 boost1 boost2 ibias vcc vdd vss  $ ibias 5 x 100 uA

* BIAS REFERENCE
* Built from the same 100 uA unit as every tail (Nx=1, rppd, base fed through an on pMOS), so
* the drop of the base current in the tail switches cancels.
xqref ibias refb refe vss npn13G2 Nx=1 m=5  $ 5 units of 100 uA
xmref refb vss ibias vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=5  $ replica of the tail switches
xrref refe vss vss rppd w=0.5u l=1.28u m=5  $ about 80 mV degeneration per unit

* CASCODE BIAS
* Cascode bases at 0.9 vcc split the 1.8 V from pair emitter to load between two devices at ff_cold.
xrcu vcc vcas vss rppd w=4.5u l=43.5u  $ 2.5 kohm, 0.1 mA divider
xrcd vcas vss vss rppd w=0.5u l=43.5u  $ 22.5 kohm, same l so the ratio holds
xccas vcas vss cap_cmim w=25u l=25u  $ about 1 pF, AC ground for the cascode bases

* CASCODES
* The load from vcc to loadp and loadn is a cell of its own (ctle_load, or ctle_load_split for
* a stage that drives another CTLE stage), so the two stages can differ in gain with the same
* input devices.
xqcp loadp vcas sump vss npn13G2 Nx=1  $ takes the full 1.4 mA side current
xqcn loadn vcas sumn vss npn13G2 Nx=1  $ matched to xqcp
cwlp loadp vss 6f  $ estimated wire load
cwln loadn vss 6f  $ estimated wire load

* The unbypassed halves give the peaking pairs of bits 0 and 1 the same share of emitter
* impedance left at high frequency as bit 2 has from its own re and 2/gm. Without them the
* code 3 to 4 step shrank to 0.6 dB at ss_hot.

* BIT 0, 1 OF 7 TAIL UNITS
xqpkp0 sumn inp pkp0 vss npn13G2 Nx=1  $ 200 uA, Nx=1 keeps the pad capacitance down
xqpkn0 sump inn pkn0 vss npn13G2 Nx=1  $ matched
xrupkp0 pkp0 pkap0 vss rppd w=6.79u l=2u  $ unbypassed half, about 86 ohm
xrupkn0 pkn0 pkan0 vss rppd w=6.79u l=2u  $ matched
xrpk0 pkap0 pkan0 vss rppd w=0.38u l=2u  $ RE less the unbypassed part
xcpk0 pkap0 pkan0 cap_cmim w=10.5u l=10.5u  $ CE, sets the zero with RE
xtpkp0 pkp0 pkb0 pktp0 vss npn13G2 Nx=1 m=2  $ 2 tail units
xtpkn0 pkn0 pkb0 pktn0 vss npn13G2 Nx=1 m=2  $ matched
xrtpkp0 pktp0 vss vss rppd w=0.5u l=1.28u m=2  $ unit degeneration
xrtpkn0 pktn0 vss vss rppd w=0.5u l=1.28u m=2  $ unit degeneration
xmbpk0 pkb0 boostbar0 ibias vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=4  $ feeds the tail bases, one unit a tail unit
xmcpk0 pkb0 boostbar0 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ holds the bases at vss while off
xrbpkp0 pkp0 vss vss rhigh w=0.5u l=150u  $ bleed, a few uA while the tails are off
xrbpkn0 pkn0 vss vss rhigh w=0.5u l=150u  $ matched
xqflp0 sumn inp flp0 vss npn13G2 Nx=1  $ 200 uA a side
xqfln0 sump inn fln0 vss npn13G2 Nx=1  $ matched
xrfl0 flp0 fln0 vss rppd w=0.34u l=2u  $ RE, with re and 2/gm 1/7 of the stage's transconductance
xtflp0 flp0 flb0 fltp0 vss npn13G2 Nx=1 m=2  $ 2 tail units
xtfln0 fln0 flb0 fltn0 vss npn13G2 Nx=1 m=2  $ matched
xrtflp0 fltp0 vss vss rppd w=0.5u l=1.28u m=2  $ unit degeneration
xrtfln0 fltn0 vss vss rppd w=0.5u l=1.28u m=2  $ unit degeneration
xmbfl0 flb0 boostbuf0 ibias vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=4  $ feeds the tail bases, one unit a tail unit
xmcfl0 flb0 boostbuf0 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ holds the bases at vss while off
xrbflp0 flp0 vss vss rhigh w=0.5u l=150u  $ bleed, a few uA while the tails are off
xrbfln0 fln0 vss vss rhigh w=0.5u l=150u  $ matched

* BIT 1, 2 OF 7 TAIL UNITS
xqpkp1 sumn inp pkp1 vss npn13G2 Nx=1  $ 400 uA a side
xqpkn1 sump inn pkn1 vss npn13G2 Nx=1  $ matched
xrupkp1 pkp1 pkap1 vss rppd w=20u l=2u  $ unbypassed half, about 29 ohm
xrupkn1 pkn1 pkan1 vss rppd w=20u l=2u  $ matched
xrpk1 pkap1 pkan1 vss rppd w=0.76u l=2u  $ RE less the unbypassed part
xcpk1 pkap1 pkan1 cap_cmim w=16u l=16u  $ CE, twice bit 0
xtpkp1 pkp1 pkb1 pktp1 vss npn13G2 Nx=1 m=4  $ 4 tail units
xtpkn1 pkn1 pkb1 pktn1 vss npn13G2 Nx=1 m=4  $ matched
xrtpkp1 pktp1 vss vss rppd w=0.5u l=1.28u m=4  $ unit degeneration
xrtpkn1 pktn1 vss vss rppd w=0.5u l=1.28u m=4  $ unit degeneration
xmbpk1 pkb1 boostbar1 ibias vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=8  $ feeds the tail bases, one unit a tail unit
xmcpk1 pkb1 boostbar1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ holds the bases at vss while off
xrbpkp1 pkp1 vss vss rhigh w=0.5u l=150u  $ bleed, a few uA while the tails are off
xrbpkn1 pkn1 vss vss rhigh w=0.5u l=150u  $ matched
xqflp1 sumn inp flp1 vss npn13G2 Nx=1  $ 400 uA a side
xqfln1 sump inn fln1 vss npn13G2 Nx=1  $ matched
xrfl1 flp1 fln1 vss rppd w=0.705u l=2u  $ RE, 2/7 of the transconductance
xtflp1 flp1 flb1 fltp1 vss npn13G2 Nx=1 m=4  $ 4 tail units
xtfln1 fln1 flb1 fltn1 vss npn13G2 Nx=1 m=4  $ matched
xrtflp1 fltp1 vss vss rppd w=0.5u l=1.28u m=4  $ unit degeneration
xrtfln1 fltn1 vss vss rppd w=0.5u l=1.28u m=4  $ unit degeneration
xmbfl1 flb1 boostbuf1 ibias vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=8  $ feeds the tail bases, one unit a tail unit
xmcfl1 flb1 boostbuf1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ holds the bases at vss while off
xrbflp1 flp1 vss vss rhigh w=0.5u l=150u  $ bleed, a few uA while the tails are off
xrbfln1 fln1 vss vss rhigh w=0.5u l=150u  $ matched

* BIT 2, 4 OF 7 TAIL UNITS
xqpkp2 sumn inp pkp2 vss npn13G2 Nx=1  $ 800 uA a side
xqpkn2 sump inn pkn2 vss npn13G2 Nx=1  $ matched
xrpk2 pkp2 pkn2 vss rppd w=1.52u l=2u  $ RE, 4/7 of the transconductance
xcpk2 pkp2 pkn2 cap_cmim w=23u l=23u  $ CE, 4.8 x bit 0 for even code steps
xtpkp2 pkp2 pkb2 pktp2 vss npn13G2 Nx=1 m=8  $ 8 tail units
xtpkn2 pkn2 pkb2 pktn2 vss npn13G2 Nx=1 m=8  $ matched
xrtpkp2 pktp2 vss vss rppd w=0.5u l=1.28u m=8  $ unit degeneration
xrtpkn2 pktn2 vss vss rppd w=0.5u l=1.28u m=8  $ unit degeneration
xmbpk2 pkb2 boostbar2 ibias vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=16  $ feeds the tail bases, one unit a tail unit
xmcpk2 pkb2 boostbar2 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ holds the bases at vss while off
xrbpkp2 pkp2 vss vss rhigh w=0.5u l=150u  $ bleed, a few uA while the tails are off
xrbpkn2 pkn2 vss vss rhigh w=0.5u l=150u  $ matched
xqflp2 sumn inp flp2 vss npn13G2 Nx=1  $ 800 uA a side
xqfln2 sump inn fln2 vss npn13G2 Nx=1  $ matched
xrfl2 flp2 fln2 vss rppd w=1.52u l=2u  $ RE, 4/7 of the transconductance
xtflp2 flp2 flb2 fltp2 vss npn13G2 Nx=1 m=8  $ 8 tail units
xtfln2 fln2 flb2 fltn2 vss npn13G2 Nx=1 m=8  $ matched
xrtflp2 fltp2 vss vss rppd w=0.5u l=1.28u m=8  $ unit degeneration
xrtfln2 fltn2 vss vss rppd w=0.5u l=1.28u m=8  $ unit degeneration
xmbfl2 flb2 boostbuf2 ibias vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=16  $ feeds the tail bases, one unit a tail unit
xmcfl2 flb2 boostbuf2 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ holds the bases at vss while off
xrbflp2 flp2 vss vss rhigh w=0.5u l=150u  $ bleed, a few uA while the tails are off
xrbfln2 fln2 vss vss rhigh w=0.5u l=150u  $ matched

* SWITCHING A PAIR OFF
* A code turns a pair off by opening the pMOS that feeds its tail bases and pulling the bases
* to vss, so that no node is left to junction leakage. A pair's emitters keep a bleed, because
* an off pair whose emitter network floats pinched the resistor models and stopped the lane's
* operating point. The bleeds load the peaking and the flat pair alike, so the DC gain stays
* the same at every code. They are long because the current they leave in an off pair adds to
* the DC gain: at 40 um the two stages gained about 1.3 dB at ff_cold.

* BOOST DECODE
* Static bits, so minimum inverters.
xmip0 boostbar0 boost0 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmin0 boostbar0 boost0 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmbp0 boostbuf0 boostbar0 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmbn0 boostbuf0 boostbar0 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmip1 boostbar1 boost1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmin1 boostbar1 boost1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmbp1 boostbuf1 boostbar1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmbn1 boostbuf1 boostbar1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmip2 boostbar2 boost2 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmin2 boostbar2 boost2 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmbp2 boostbuf2 boostbar2 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmbn2 boostbuf2 boostbar2 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* OUTPUT FOLLOWERS
* The rppd in each follower tail collector keeps the tail Vce under 1.6 V at ff_cold.
xqfp vcc loadp outp vss npn13G2 Nx=1  $ 800 uA
xqfn vcc loadn outn vss npn13G2 Nx=1  $ matched
xrfp outp ftp vss rppd w=1u l=0.5u  $ about 200 ohm
xrfn outn ftn vss rppd w=1u l=0.5u  $ matched
xtfp ftp fb ftep vss npn13G2 Nx=1 m=8  $ 8 tail units
xtfn ftn fb ften vss npn13G2 Nx=1 m=8  $ matched
xrtfp ftep vss vss rppd w=0.5u l=1.28u m=8  $ unit degeneration
xrtfn ften vss vss rppd w=0.5u l=1.28u m=8  $ unit degeneration
xmbf fb vss ibias vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=16  $ always on, matches the switched tails
cwop outp vss 8f  $ estimated wire load
cwon outn vss 8f  $ estimated wire load
.ends ctle_stage
