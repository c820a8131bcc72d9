* ERROR SAMPLER
* The threshold DAC unbalances the two tails of a degenerated preamp. At the threshold both
* preamp devices carry the same current, so the threshold is exactly half the DAC current
* times the degeneration resistor, whatever Vbe and re do over the corners. A positive code
* (thsign high) adds current to the inn side, so outp goes high only above +threshold.
.subckt sampler_th inp inn ckp ckn thsign th0 th1 th2 th3 th4 outp outn ibias vcc vdd vss  $ ibias 2 x 100 uA
xbias ibias vss cml_bias n=2  $ 4.0 mA of tails at full code
xcbias ibias vss cap_cmim w=20u l=20u  $ 0.6 pF

* QUIET BIAS
* The flip-flop tails kick the bias line at every clock edge, and the DAC turns such a kick
* into a threshold error in proportion to the code. The preamp and DAC tails therefore take
* the line through a low-pass. The base current drops about 1 mV across the resistor.
xrquiet ibias qbias vss rppd w=1u l=1.67u  $ 500 ohm
xcquiet qbias vss cap_cmim w=20u l=20u  $ 0.6 pF, corner near 0.5 GHz

* CASCODE BIAS
* Two Vbe from vss put the tail nodes near one Vbe at every corner, so no tail or DAC device
* gets near vce_max at ff_cold while the preamp input sits close to vcc.
xrcas vcc vcas vss rppd w=0.5u l=17.4u  $ 9.1 kohm, about 100 uA
xdcas1 vcas vcas vmid vss npn13G2 Nx=1
xdcas2 vmid vmid vss vss npn13G2 Nx=1
xccas vcas vss cap_cmim w=14u l=14u  $ 0.3 pF

* PREAMP
xp1 pn inp pe1 vss npn13G2 Nx=1
xp2 pp inn pe2 vss npn13G2 Nx=1
xrdeg pe1 pe2 vss rppd w=1u l=1.62u  $ 486 ohm, 6.0 mV threshold step at tt
xc1 pe1 vcas s1 vss npn13G2 Nx=1
xc2 pe2 vcas s2 vss npn13G2 Nx=1
xt1 s1 qbias vss cml_tail k=5  $ 0.5 mA standing current a side
xt2 s2 qbias vss cml_tail k=5
xrlp vcc pp vss rppd w=1u l=0.7u  $ 250 ohm, keeps the preamp out of saturation at full steering
xrln vcc pn vss rppd w=1u l=0.7u
cwpp pp vss 4f  $ estimated wire load
cwpn pn vss 4f  $ estimated wire load

* SIGN INVERTER
xmsp thsignb thsign vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.2p as=0.2p pd=1.9u ps=1.9u
xmsn thsignb thsign vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.3u ps=1.3u

* THRESHOLD DAC
xbit0 s1 s2 th0 thsign thsignb qbias vss sampler_th_bit m=1
xbit1 s1 s2 th1 thsign thsignb qbias vss sampler_th_bit m=2
xbit2 s1 s2 th2 thsign thsignb qbias vss sampler_th_bit m=4
xbit3 s1 s2 th3 thsign thsignb qbias vss sampler_th_bit m=8
xbit4 s1 s2 th4 thsign thsignb qbias vss sampler_th_bit m=16

* FLIP-FLOP
xfol ckp ckn fp fn ibias vcc vss cml_follower k=3  $ 0.3 mA each for four clock bases
xmaster pp pn fn fp mp mn ibias vcc vss cml_latch k=8 ll=1.19u  $ 375 ohm, 300 mV at 0.8 mA
xslave mp mn fp fn outp outn ibias vcc vss cml_latch k=8 ll=1.19u  $ drives one demux input

* KICKBACK NEUTRALISATION
* Base-shorted devices from each master output to the opposite slave output cancel the charge
* that the slave's data pair couples back into the master as the slave opens.
xnp outp mp mp vss npn13G2 Nx=1
xnn outn mn mn vss npn13G2 Nx=1
.ends sampler_th

* ONE DAC BIT, m units a side
* Units run at a fifth of the reference density with five times its degeneration, about 25 uA.
* Both series switches sit at the emitter and carry only the unit current.
.subckt sampler_th_bit s1 s2 bit sign signb nbias vss m=1
xqn s1 nbias en vss npn13G2 Nx=1 m={m}
xmbn en bit fn vss sg13_lv_nmos w=4u l=0.13u m={m} ad=1.4p as=1.4p pd=8.7u ps=8.7u
xmsn fn signb gn vss sg13_lv_nmos w=4u l=0.13u m={m} ad=1.4p as=1.4p pd=8.7u ps=8.7u
xrn gn vss vss rppd w=0.5u l=11.09u m={m}  $ five reference resistors

xqp s2 nbias ep vss npn13G2 Nx=1 m={m}
xmbp ep bit fp vss sg13_lv_nmos w=4u l=0.13u m={m} ad=1.4p as=1.4p pd=8.7u ps=8.7u
xmsp fp sign gp vss sg13_lv_nmos w=4u l=0.13u m={m} ad=1.4p as=1.4p pd=8.7u ps=8.7u
xrp gp vss vss rppd w=0.5u l=11.09u m={m}
.ends sampler_th_bit
