.subckt bias_unit out ngate ncas vdd vss units=1

* MIRROR
xdiode diode gate vdd vdd sg13_lv_pmos w=240u l=0.2u ng=24 ad=45.6p as=48.6p pd=249.1u ps=269.7u  m={units}  $ W/L 1200, deep in weak inversion, so that 0.19 V still holds the current at ss_hot
xdiodecas gate casgate diode vdd sg13_lv_pmos w=150u l=0.15u ng=16 ad=28.5p as=31.31p pd=156.1u ps=175.4u  m={units}  $ short for little gate charge, wide for a small drop at the top of the pin range
xshift gate casgate vss rppd w=1u l=6.5u  m={units}  $ 1.8 kohm: both mirror devices sit near 0.13 V
xcas casgate ncas sinkdrain vss sg13_lv_nmos w=8u l=0.2u ad=2.72p as=2.72p pd=16.68u ps=16.68u  m={units}  $ holds the sink drain at the reference's level
xsink sinkdrain ngate vss vss sg13_lv_nmos w=4u l=0.6u ad=1.36p as=1.36p pd=8.68u ps=8.68u  m={units}  $ strong inversion, 2.4 um2 for about 2 % sigma
xout outmid gate vdd vdd sg13_lv_pmos w=240u l=0.2u ng=24 ad=45.6p as=48.6p pd=249.1u ps=269.7u  m={units}  $ copy of xdiode
xoutcas out casgate outmid vdd sg13_lv_pmos w=150u l=0.15u ng=16 ad=28.5p as=31.31p pd=156.1u ps=175.4u  m={units}  $ copy of xdiodecas, in triode at the top of the pin range

* START-UP KICK
* At power-up both gates ride up with vdd, and the sink alone would need about 5 ns
* to pull them back. While the diode carries less than about two thirds of the sink
* current, xsense loses to xthreshold and xkick pulls the gates down.
xsense sense gate vdd vdd sg13_lv_pmos w=11.25u l=0.2u ad=3.825p as=3.825p pd=23.18u ps=23.18u  m={units}  $ 1/21 of xdiode
xthreshold sense ngate vss vss sg13_lv_nmos w=0.3u l=1.4u ad=0.102p as=0.102p pd=1.28u ps=1.28u  m={units}  $ about 65 % of xsense at the final gate voltage
xinvp kick sense vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u m={units}
xinvn kick sense vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u m={units}
xkick gate kick vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  m={units}  $ gate held at vss once the unit is up
xkickcas casgate kick vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  m={units}  $ moves the cascode gate with the mirror gate
.ends bias_unit

.subckt bias_feed out ngate ncas vdd vss

* MIRROR
xdiode diode gate vdd vdd sg13_lv_pmos w=1920u l=0.2u ng=192 ad=364.8p as=367.8p pd=1993u ps=2014u
xdiodecas gate casgate diode vdd sg13_lv_pmos w=1200u l=0.15u ng=128 ad=228p as=230.8p pd=1249u ps=1268u
xshift gate casgate vss rppd w=8u l=6.5u
xcas casgate ncas sinkdrain vss sg13_lv_nmos w=64u l=0.2u ng=8 ad=12.16p as=14.56p pd=67.04u ps=83.64u
xsink sinkdrain ngate vss vss sg13_lv_nmos w=32u l=0.6u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xout outmid gate vdd vdd sg13_lv_pmos w=1920u l=0.2u ng=192 ad=364.8p as=367.8p pd=1993u ps=2014u
xoutcas out casgate outmid vdd sg13_lv_pmos w=1200u l=0.15u ng=128 ad=228p as=230.8p pd=1249u ps=1268u

* START-UP KICK
xsense sense gate vdd vdd sg13_lv_pmos w=90u l=0.2u ng=8 ad=17.1p as=20.48p pd=93.04u ps=116.1u
xthreshold sense ngate vss vss sg13_lv_nmos w=2.4u l=1.4u ng=8 ad=0.456p as=0.546p pd=5.44u ps=6.64u
xinvp kick sense vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xinvn kick sense vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xkick gate kick vss vss sg13_lv_nmos w=4u l=0.13u ng=8 ad=0.76p as=0.91p pd=7.04u ps=8.64u
xkickcas casgate kick vss vss sg13_lv_nmos w=2.4u l=0.13u ng=8 ad=0.456p as=0.546p pd=5.44u ps=6.64u
.ends bias_feed

.subckt line_start line vdd vss units=1

* SENSE
* A replica of the block's reference diode reads the line, and its copy into xthreshold
* turns the kick off 60 to 130 mV below the line's final level.
xsense sensec line sensee vss npn13G2 Nx=1
xrsense sensee vss vss rppd w=0.5u l=20u  $ 11.5 kohm, ten reference resistors
xsenseload sensec sensec vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ wide, keeps xsense out of saturation when cold
xsensecopy flag sensec vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xthreshold flag vss vss rppd w=0.5u l=120u  $ 68 kohm, the same kind as xrsense, so that the trip tracks it

* HYSTERESIS
* A second copy joins once the kick is off, so that the kick comes back only if the
* line drops 120 to 190 mV below its final level. Clock kicks on the line cannot reach it.
xsensecopy2 hysteresis sensec vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xhysteresis flag flagb hysteresis vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* KICK
xinvp flagb flag vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xinvn flagb flag vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdrivep kickg flagb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m={units}
xdriven kickg flagb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u m={units}
xkick line kickg vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u m={units}  $ 0.2 to 0.5 mA a unit near the trip, for about 0.6 pF a unit
.ends line_start

.subckt bias iref ibctle1 ibctle2 ibsum ibseven ibsodd ibsedgee ibsedgeo ibserr ibchain ibmuxa ibmuxb ibclkrx
+ ibpid ibpie ibbufd ibbufe ibdiv5 ibdiv25 ibdmxeven0 ibdmxeven1 ibdmxeven2 ibdmxodd0 ibdmxodd1 ibdmxodd2 ibdmxedgee ibdmxedgeo ibdmxerr vdd vss

* PIN REFERENCE
xrefshift iref refgate vss rppd w=1u l=5.6u  $ 1.5 kohm: the pin sits at 0.67 to 0.82 V, so the 43 kohm feed gives 97 to 101 uA
xrefcas refgate iref refdrain vss sg13_lv_nmos w=8u l=0.2u ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ as xcas in the units
xrefsink refdrain refgate vss vss sg13_lv_nmos w=4u l=0.6u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ as xsink in the units

* LINE DRIVER
* The feed copies the pin current eight times into the ngate and ncas lines.
xfeed ncas refgate iref vdd vss bias_feed
xlineshift ncas ngate vss rppd w=8u l=5.6u  $ eight xrefshift in parallel
xlinecas ngate ncas linedrain vss sg13_lv_nmos w=64u l=0.2u ng=8 ad=12.16p as=14.56p pd=67.04u ps=83.64u
xlinesink linedrain ngate vss vss sg13_lv_nmos w=32u l=0.6u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u

* LINE BOOST
* At power-up the follower charges ngate until it is 20 to 40 mV below the pin
* reference gate, and the feed does the rest. The wider xcomparengate sets that offset,
* so that mismatch cannot leave the follower on.
xcompareref compareref refgate comparetail vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcomparengate boost ngate comparetail vss sg13_lv_nmos w=2.4u l=1u ad=0.816p as=0.816p pd=5.48u ps=5.48u
xcomparetail comparetail refgate vss vss sg13_lv_nmos w=3u l=0.6u ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ biased from the pin reference, so the trip point tracks it
xcompareload compareref compareref vdd vdd sg13_lv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcompareout boost compareref vdd vdd sg13_lv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xboostinv1p boostb boost vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xboostinv1n boostb boost vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xboostinv2p boostdrive boostb vdd vdd sg13_lv_pmos w=0.9u l=0.13u ad=0.306p as=0.306p pd=2.48u ps=2.48u
xboostinv2n boostdrive boostb vss vss sg13_lv_nmos w=0.9u l=0.13u ad=0.306p as=0.306p pd=2.48u ps=2.48u
xboost vdd boostdrive ngate vss sg13_lv_nmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ follower, off by 0.6 V once ngate is up

* OUTPUTS
* One cell for each block, as many 100 uA units as its ibias pin takes.
xunitctle1 ibctle1 ngate ncas vdd vss bias_unit units=5
xunitctle2 ibctle2 ngate ncas vdd vss bias_unit units=5
xunitsum ibsum ngate ncas vdd vss bias_unit units=3
xunitseven ibseven ngate ncas vdd vss bias_unit units=2
xunitsodd ibsodd ngate ncas vdd vss bias_unit units=2
xunitsedgee ibsedgee ngate ncas vdd vss bias_unit units=2
xunitsedgeo ibsedgeo ngate ncas vdd vss bias_unit units=2
xunitserr ibserr ngate ncas vdd vss bias_unit units=2
xunitchain ibchain ngate ncas vdd vss bias_unit units=5
xunitmuxa ibmuxa ngate ncas vdd vss bias_unit units=2
xunitmuxb ibmuxb ngate ncas vdd vss bias_unit units=2
xunitclkrx ibclkrx ngate ncas vdd vss bias_unit units=3
xunitpid ibpid ngate ncas vdd vss bias_unit units=2
xunitpie ibpie ngate ncas vdd vss bias_unit units=2
xunitbufd ibbufd ngate ncas vdd vss bias_unit units=2
xunitbufe ibbufe ngate ncas vdd vss bias_unit units=2
xunitdiv5 ibdiv5 ngate ncas vdd vss bias_unit units=2
xunitdiv25 ibdiv25 ngate ncas vdd vss bias_unit units=2
xunitdmxeven0 ibdmxeven0 ngate ncas vdd vss bias_unit units=2
xunitdmxeven1 ibdmxeven1 ngate ncas vdd vss bias_unit units=2
xunitdmxeven2 ibdmxeven2 ngate ncas vdd vss bias_unit units=2
xunitdmxodd0 ibdmxodd0 ngate ncas vdd vss bias_unit units=2
xunitdmxodd1 ibdmxodd1 ngate ncas vdd vss bias_unit units=2
xunitdmxodd2 ibdmxodd2 ngate ncas vdd vss bias_unit units=2
xunitdmxedgee ibdmxedgee ngate ncas vdd vss bias_unit units=2
xunitdmxedgeo ibdmxedgeo ngate ncas vdd vss bias_unit units=2
xunitdmxerr ibdmxerr ngate ncas vdd vss bias_unit units=2

* LINE START-UP
* Lines with decoupling charge from vdd as soon as it is up, long before the units start,
* and each start cell then switches itself off for good.
xstartserr ibserr vdd vss line_start units=2
xstartclkrx ibclkrx vdd vss line_start units=3
xstartpid ibpid vdd vss line_start units=2
xstartpie ibpie vdd vss line_start units=2
xstartbufd ibbufd vdd vss line_start units=2
xstartbufe ibbufe vdd vss line_start units=2
xstartdiv5 ibdiv5 vdd vss line_start units=2
xstartdiv25 ibdiv25 vdd vss line_start units=2
xstartdmxeven0 ibdmxeven0 vdd vss line_start units=2
xstartdmxeven1 ibdmxeven1 vdd vss line_start units=2
xstartdmxeven2 ibdmxeven2 vdd vss line_start units=2
xstartdmxodd0 ibdmxodd0 vdd vss line_start units=2
xstartdmxodd1 ibdmxodd1 vdd vss line_start units=2
xstartdmxodd2 ibdmxodd2 vdd vss line_start units=2
xstartdmxedgee ibdmxedgee vdd vss line_start units=2
xstartdmxedgeo ibdmxedgeo vdd vss line_start units=2
xstartdmxerr ibdmxerr vdd vss line_start units=2
.ends bias
