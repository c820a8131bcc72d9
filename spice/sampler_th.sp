* ERROR SAMPLER
* The threshold DAC unbalances the two tails of a degenerated preamp. At the threshold both
* preamp devices carry the same current, so the threshold is exactly half the DAC current
* times the degeneration resistor, whatever Vbe and re do over the corners. A positive code
* (thsign high) adds current to the inn side, so outp goes high only above +threshold.
.subckt sampler_th inp inn ckp ckn thsign th0 th1 th2 th3 th4 outp outn ibias vcc vdd vss  $ ibias 2 x 100 uA
xbias ibias vss cml_bias n=2  $ 3.5 mA of tails at full code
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
* The kit draws one area mismatch for every instance, whatever its size or m. The input pair
* stays one device a side to keep its load on the summer, so it sets most of the offset. It
* runs at 0.25 mA a side, which halves what its emitter resistance adds to the draw.
xp1 pn inp pe1 vss npn13G2 Nx=1
xp2 pp inn pe2 vss npn13G2 Nx=1
xrdeg pe1 pe2 vss rppd w=1u l=1.62u  $ 486 ohm, 6.0 mV threshold step at tt
xcdeg pe1 pe2 cap_cmim w=5.25u l=5.25u  $ 42 fF, its zero cancels the 8 GHz pole of the master's data bases
xc1 pe1 vcas s1 vss npn13G2 Nx=1
xc2 pe2 vcas s2 vss npn13G2 Nx=1
xt1 s1 qbias vss sampler_th_tail  $ 0.25 mA standing current a side
xt2 s2 qbias vss sampler_th_tail
xrlp vcc pp vss rppd w=4u l=5.12u  $ 350 ohm, the old 446 mV at full steering, wide for 0.3 % matching
xrln vcc pn vss rppd w=4u l=5.12u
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

* CLOCK FOLLOWERS
xfol ckp ckn fp fn ibias vcc vss cml_follower k=3  $ 0.3 mA each for four clock bases

* MASTER
* Transparent while ckp is low. Its offset reaches the input through a preamp gain near 1, so
* the data and hold pairs are split into separate instances as in the data sampler.
xd1a mn pp mde vss npn13G2 Nx=1  $ three a side, more would need a larger peaking capacitor
xd1b mn pp mde vss npn13G2 Nx=1
xd1c mn pp mde vss npn13G2 Nx=1
xd2a mp pn mde vss npn13G2 Nx=1
xd2b mp pn mde vss npn13G2 Nx=1
xd2c mp pn mde vss npn13G2 Nx=1
xh1a mn mp mhe vss npn13G2 Nx=1
xh1b mn mp mhe vss npn13G2 Nx=1
xh2a mp mn mhe vss npn13G2 Nx=1
xh2b mp mn mhe vss npn13G2 Nx=1
xck1 mde fn mtail vss npn13G2 Nx=1
xck2 mhe fp mtail vss npn13G2 Nx=1
xmtail mtail ibias vss cml_tail k=8  $ 0.8 mA
xrmp vcc mp vss rppd w=4u l=5.51u  $ 375 ohm, 300 mV at 0.8 mA
xrmn vcc mn vss rppd w=4u l=5.51u
cwmp mp vss 6f  $ estimated wire load
cwmn mn vss 6f  $ estimated wire load

* SLAVE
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

* STANDING TAIL, ten units of 25 uA
* DAC units without switches. Separate instances average the kit's draws, and each unit's
* 150 mV of degeneration shrinks its Vbe error in the current.
.subckt sampler_th_tail s nbias vss
xq0 s nbias e0 vss npn13G2 Nx=1
xr0 e0 vss vss rppd w=0.5u l=11.09u
xq1 s nbias e1 vss npn13G2 Nx=1
xr1 e1 vss vss rppd w=0.5u l=11.09u
xq2 s nbias e2 vss npn13G2 Nx=1
xr2 e2 vss vss rppd w=0.5u l=11.09u
xq3 s nbias e3 vss npn13G2 Nx=1
xr3 e3 vss vss rppd w=0.5u l=11.09u
xq4 s nbias e4 vss npn13G2 Nx=1
xr4 e4 vss vss rppd w=0.5u l=11.09u
xq5 s nbias e5 vss npn13G2 Nx=1
xr5 e5 vss vss rppd w=0.5u l=11.09u
xq6 s nbias e6 vss npn13G2 Nx=1
xr6 e6 vss vss rppd w=0.5u l=11.09u
xq7 s nbias e7 vss npn13G2 Nx=1
xr7 e7 vss vss rppd w=0.5u l=11.09u
xq8 s nbias e8 vss npn13G2 Nx=1
xr8 e8 vss vss rppd w=0.5u l=11.09u
xq9 s nbias e9 vss npn13G2 Nx=1
xr9 e9 vss vss rppd w=0.5u l=11.09u
.ends sampler_th_tail
