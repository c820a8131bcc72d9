* UNIT CELL
* A 100 uA unit has a tail for each mixing pair. Its own switches pick I or Q,
* and the shared sign switches pick the polarity, so exactly one tail conducts.
.subckt phase_interp_unit tip tin tqp tqn t gip gin gqp gqn nbias vdd vss
xpinv tn t vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ small, keeps the Miller kick on tn low
xninv tn t vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u

xqip tip nbias e1 vss npn13G2 Nx=1  $ 100 uA, density of the reference
xqin tin nbias e2 vss npn13G2 Nx=1
xqqp tqp nbias e3 vss npn13G2 Nx=1
xqqn tqn nbias e4 vss npn13G2 Nx=1

* EMITTER SWITCHES
* The switch sits right at the emitter, so that a unit turning off leaves only
* a few fF and its current dies out quickly. Each emitter keeps a bleed, so that
* an off tail still carries a few uA and no node is left to junction leakage.
* Within a unit the bleeds of the off tails cancel between the I pairs and between
* the Q pairs, so they leave the weights as they are.
xm1 e1 tn s1 vss sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u  $ about 7 mV at 100 uA
xm2 e2 tn s2 vss sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
xm3 e3 t s3 vss sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
xm4 e4 t s4 vss sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
xb1 e1 vss vss rhigh w=0.5u l=20u  $ bleed, a few uA in an off tail
xb2 e2 vss vss rhigh w=0.5u l=20u
xb3 e3 vss vss rhigh w=0.5u l=20u
xb4 e4 vss vss rhigh w=0.5u l=20u
xr1 s1 gip vss rppd w=0.5u l=1.5u  $ 91 mV, holds the unit ratio against Vbe spread
xr2 s2 gin vss rppd w=0.5u l=1.5u
xr3 s3 gqp vss rppd w=0.5u l=1.5u
xr4 s4 gqn vss rppd w=0.5u l=1.5u
.ends phase_interp_unit

.subckt phase_interp ip in qp qn t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 si sq outp outn ibias vcc vdd vss  $ ibias 2 x 100 uA

* BIAS REFERENCE
* Two units with both switch levels held on, so that the reference tracks the
* switch drop. The sign switch is matched at half load.
xqref ibias ibias eref vss npn13G2 Nx=1 m=2
xmref eref vdd sref vss sg13_lv_nmos w=4u l=0.13u m=2 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xbref eref vss vss rhigh w=0.5u l=20u m=2  $ the units' bleeds
xrref sref mref vss rppd w=1u l=1.5u
xmrefs mref vdd vss vss sg13_lv_nmos w=4u l=0.13u m=4 ad=1.2p as=1.2p pd=8.6u ps=8.6u

* SIGN DRIVERS
* The sign switch gates carry about 150 fF, so the pins see a small inverter
* and two strong ones drive the gates.
xpsi1 sia si vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xnsi1 sia si vss vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xpsi2 sip sia vdd vdd sg13_lv_pmos w=16u l=0.13u ad=4.8p as=4.8p pd=32.6u ps=32.6u
xnsi2 sip sia vss vss sg13_lv_nmos w=8u l=0.13u ad=2.4p as=2.4p pd=16.6u ps=16.6u
xpsi3 sin sip vdd vdd sg13_lv_pmos w=16u l=0.13u ad=4.8p as=4.8p pd=32.6u ps=32.6u
xnsi3 sin sip vss vss sg13_lv_nmos w=8u l=0.13u ad=2.4p as=2.4p pd=16.6u ps=16.6u
xpsq1 sqa sq vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xnsq1 sqa sq vss vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xpsq2 sqp sqa vdd vdd sg13_lv_pmos w=16u l=0.13u ad=4.8p as=4.8p pd=32.6u ps=32.6u
xnsq2 sqp sqa vss vss sg13_lv_nmos w=8u l=0.13u ad=2.4p as=2.4p pd=16.6u ps=16.6u
xpsq3 sqn sqp vdd vdd sg13_lv_pmos w=16u l=0.13u ad=4.8p as=4.8p pd=32.6u ps=32.6u
xnsq3 sqn sqp vss vss sg13_lv_nmos w=8u l=0.13u ad=2.4p as=2.4p pd=16.6u ps=16.6u

* SIGN SWITCHES
* Shared by all 16 units. The drop is about 15 mV with every unit on one
* switch, and the reference copies it at half load.
* An open sign node is pulled up to a threshold below vdd, which cuts off the
* tails of the unused pair at once. Left floating, it let those tails charge it
* for about 500 ps after a sign change, with the wrong sign. An nMOS follower
* does the pull-up because a pMOS to vdd let switching kicks reach 1.35 V.
xmgip gip sip vss vss sg13_lv_nmos w=4u l=0.13u m=16 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmgin gin sin vss vss sg13_lv_nmos w=4u l=0.13u m=16 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmgqp gqp sqp vss vss sg13_lv_nmos w=4u l=0.13u m=16 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmgqn gqn sqn vss vss sg13_lv_nmos w=4u l=0.13u m=16 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmhip vdd sin gip vss sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmhin vdd sip gin vss sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmhqp vdd sqn gqp vss sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmhqn vdd sqp gqn vss sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u

* UNITS
xu0 tip tin tqp tqn t0 gip gin gqp gqn ibias vdd vss phase_interp_unit
xu1 tip tin tqp tqn t1 gip gin gqp gqn ibias vdd vss phase_interp_unit
xu2 tip tin tqp tqn t2 gip gin gqp gqn ibias vdd vss phase_interp_unit
xu3 tip tin tqp tqn t3 gip gin gqp gqn ibias vdd vss phase_interp_unit
xu4 tip tin tqp tqn t4 gip gin gqp gqn ibias vdd vss phase_interp_unit
xu5 tip tin tqp tqn t5 gip gin gqp gqn ibias vdd vss phase_interp_unit
xu6 tip tin tqp tqn t6 gip gin gqp gqn ibias vdd vss phase_interp_unit
xu7 tip tin tqp tqn t7 gip gin gqp gqn ibias vdd vss phase_interp_unit
xu8 tip tin tqp tqn t8 gip gin gqp gqn ibias vdd vss phase_interp_unit
xu9 tip tin tqp tqn t9 gip gin gqp gqn ibias vdd vss phase_interp_unit
xu10 tip tin tqp tqn t10 gip gin gqp gqn ibias vdd vss phase_interp_unit
xu11 tip tin tqp tqn t11 gip gin gqp gqn ibias vdd vss phase_interp_unit
xu12 tip tin tqp tqn t12 gip gin gqp gqn ibias vdd vss phase_interp_unit
xu13 tip tin tqp tqn t13 gip gin gqp gqn ibias vdd vss phase_interp_unit
xu14 tip tin tqp tqn t14 gip gin gqp gqn ibias vdd vss phase_interp_unit
xu15 tip tin tqp tqn t15 gip gin gqp gqn ibias vdd vss phase_interp_unit

* MIXING PAIRS
* The negative pairs have their collectors crossed. Pairs are not degenerated,
* because their transfer shape must not depend on how many units they carry.
xqip1 mixn ip eip vss npn13G2 Nx=1
xqip2 mixp in eip vss npn13G2 Nx=1
xqin1 mixp ip ein vss npn13G2 Nx=1
xqin2 mixn in ein vss npn13G2 Nx=1
xqqp1 mixn qp eqp vss npn13G2 Nx=1
xqqp2 mixp qn eqp vss npn13G2 Nx=1
xqqn1 mixp qp eqn vss npn13G2 Nx=1
xqqn2 mixn qn eqn vss npn13G2 Nx=1

* LEVEL SHIFT
* The pair emitters sit one Vbe below vcc. A diode in each tail path keeps the
* unit tails under 1.6 V Vce at ff_cold.
xdip eip eip tip vss npn13G2 Nx=2
xdin ein ein tin vss npn13G2 Nx=2
xdqp eqp eqp tqp vss npn13G2 Nx=2
xdqn eqn eqn tqn vss npn13G2 Nx=2

* KEEP-ALIVE TAILS
* Each pair keeps 50 uA so that its emitter node never floats while the pair
* carries no unit. A floating node took about 400 ps to pull down after a sign
* change. The opposite pairs cancel, so the keep-alive adds no phase error.
xkip tip ibias kip vss npn13G2 Nx=1
xkin tin ibias kin vss npn13G2 Nx=1
xkqp tqp ibias kqp vss npn13G2 Nx=1
xkqn tqn ibias kqn vss npn13G2 Nx=1
xrkip kip vss vss rppd w=0.5u l=4u  $ 2.2 kohm for 50 uA
xrkin kin vss vss rppd w=0.5u l=4u
xrkqp kqp vss vss rppd w=0.5u l=4u
xrkqn kqn vss vss rppd w=0.5u l=4u
xcbias ibias vss cap_cmim w=26u l=26u  $ 1 pF, holds the tail line against the pair emitters

* SHAPING FILTER
* Two poles near 35 ps turn the summed square waves into near-sines ahead of the
* limiter, so that linear weights give a near-linear phase.
xrmp vcc mixp vss rppd w=1u l=0.7u  $ 250 ohm, 400 mV at full weight
xrmn vcc mixn vss rppd w=1u l=0.7u
xcmp mixp vcc cap_cmim w=8u l=8u  $ 96 fF plus the pairs' collectors
xcmn mixn vcc cap_cmim w=8u l=8u
xrfp mixp filtp vss rppd w=1u l=0.7u
xrfn mixn filtn vss rppd w=1u l=0.7u
xcfp filtp vcc cap_cmim w=9.5u l=9.5u  $ 135 fF
xcfn filtn vcc cap_cmim w=9.5u l=9.5u

* LIMITER
* A preamplifier and an output pair, because a single pair driven by the
* filtered sine reached only 240 mV at the output.
xqap ampn filtp eamp vss npn13G2 Nx=1
xqan ampp filtn eamp vss npn13G2 Nx=1
xrap vcc ampp vss rppd w=1u l=1.3u  $ 400 ohm, 240 mV at 0.6 mA
xran vcc ampn vss rppd w=1u l=1.3u
xramc eamp camp vss rppd w=1u l=0.7u  $ 250 ohm takes 150 mV off the tail Vce
xqam camp ibias ea vss npn13G2 Nx=1 m=6
xmam ea vdd sa vss sg13_lv_nmos w=4u l=0.13u m=6 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xram sa ma vss rppd w=3u l=1.5u
xmams ma vdd vss vss sg13_lv_nmos w=4u l=0.13u m=12 ad=1.2p as=1.2p pd=8.6u ps=8.6u

xqlp outn ampp elim vss npn13G2 Nx=1
xqln outp ampn elim vss npn13G2 Nx=1
xrlp vcc outp vss rppd w=1u l=0.51u  $ 200 ohm, 300 mV at 1.5 mA
xrln vcc outn vss rppd w=1u l=0.51u
xrlimc elim climt vss rppd w=2u l=0.5u  $ 100 ohm takes 150 mV off the tail Vce
xqlim climt ibias el vss npn13G2 Nx=1 m=15
xmlim el vdd sl vss sg13_lv_nmos w=4u l=0.13u m=15 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xrlim sl ml vss rppd w=7.5u l=1.5u
xmlims ml vdd vss vss sg13_lv_nmos w=4u l=0.13u m=30 ad=1.2p as=1.2p pd=8.6u ps=8.6u
cwap ampp vss 3f  $ estimated wire load
cwan ampn vss 3f  $ estimated wire load
cwop outp vss 5f  $ estimated wire load
cwon outn vss 5f  $ estimated wire load
.ends phase_interp
