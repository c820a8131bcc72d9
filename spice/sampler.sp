* SAMPLER
.subckt sampler inp inn ckp ckn outp outn ibias vcc vss  $ ibias 2 x 100 uA
xbias ibias vss cml_bias n=2  $ 3.2 mA of tails

* CLOCK FOLLOWERS
xfol ckp ckn fp fn ibias vcc vss cml_follower k=4  $ 0.4 mA each for four clock bases

* MASTER
* Transparent while ckp is low. The kit draws one area mismatch for every instance, whatever
* its size or m, so the data pair, the hold pair and the loads are built of separate parallel
* instances to average it. Six data devices a side bring the pair to 1.5 mV sigma.
xd1a mn inp mde vss npn13G2 Nx=1  $ 117 uA each
xd1b mn inp mde vss npn13G2 Nx=1
xd1c mn inp mde vss npn13G2 Nx=1
xd1d mn inp mde vss npn13G2 Nx=1
xd1e mn inp mde vss npn13G2 Nx=1
xd1f mn inp mde vss npn13G2 Nx=1
xd2a mp inn mde vss npn13G2 Nx=1
xd2b mp inn mde vss npn13G2 Nx=1
xd2c mp inn mde vss npn13G2 Nx=1
xd2d mp inn mde vss npn13G2 Nx=1
xd2e mp inn mde vss npn13G2 Nx=1
xd2f mp inn mde vss npn13G2 Nx=1
xh1a mn mp mhe vss npn13G2 Nx=1  $ two a side, more slows tracking
xh1b mn mp mhe vss npn13G2 Nx=1
xh2a mp mn mhe vss npn13G2 Nx=1
xh2b mp mn mhe vss npn13G2 Nx=1
xck1 mde fn mtail vss npn13G2 Nx=1
xck2 mhe fp mtail vss npn13G2 Nx=1
xmtail mtail ibias vss cml_tail k=14  $ 1.4 mA, fast track into 214 ohm
xrmpa vcc mp vss rppd w=1u l=1.393u  $ 428 ohm, two in parallel give 300 mV at 1.4 mA
xrmpb vcc mp vss rppd w=1u l=1.393u
xrmna vcc mn vss rppd w=1u l=1.393u
xrmnb vcc mn vss rppd w=1u l=1.393u
cwmp mp vss 6f  $ estimated wire load
cwmn mn vss 6f  $ estimated wire load

* SLAVE
xslave mp mn fp fn outp outn ibias vcc vss cml_latch k=10 ll=0.9u  $ 300 mV into 30 fF of fan-out

* KICKBACK NEUTRALISATION
* When the slave opens, its outputs swing toward the new value and the data pair's Cbc pushes
* that swing into the master while it is still regenerating, which biases every decision
* toward the previous one. A base-shorted device from each master output to the opposite
* slave output cancels that charge.
xnp outp mp mp vss npn13G2 Nx=1
xnn outn mn mn vss npn13G2 Nx=1
.ends sampler
