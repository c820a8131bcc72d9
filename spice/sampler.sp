* SAMPLER
.subckt sampler inp inn ckp ckn outp outn ibias vcc vss  $ ibias 2 x 100 uA
xbias ibias vss cml_bias n=2  $ 2.8 mA of tails

* CLOCK FOLLOWERS
xfol ckp ckn fp fn ibias vcc vss cml_follower k=4  $ 0.4 mA each, drives four clock bases

* MASTER
* Transparent while ckp is low. Each side of the data pair is four separate devices, because
* the kit draws one area mismatch per instance and four of them halve the pair's offset.
xd1a mn inp mde vss npn13G2 Nx=1  $ 125 uA each
xd1b mn inp mde vss npn13G2 Nx=1
xd1c mn inp mde vss npn13G2 Nx=1
xd1d mn inp mde vss npn13G2 Nx=1
xd2a mp inn mde vss npn13G2 Nx=1
xd2b mp inn mde vss npn13G2 Nx=1
xd2c mp inn mde vss npn13G2 Nx=1
xd2d mp inn mde vss npn13G2 Nx=1
xh1a mn mp mhe vss npn13G2 Nx=1  $ split in two for the same reason
xh1b mn mp mhe vss npn13G2 Nx=1
xh2a mp mn mhe vss npn13G2 Nx=1
xh2b mp mn mhe vss npn13G2 Nx=1
xck1 mde fn mtail vss npn13G2 Nx=1
xck2 mhe fp mtail vss npn13G2 Nx=1
xmtail mtail ibias vss cml_tail k=10
xrmp vcc mp vss rppd w=2u l=2.07u $ 301 ohm, 300 mV at 1 mA, wide for matching
xrmn vcc mn vss rppd w=2u l=2.07u
cwmp mp vss 6f  $ estimated wire load
cwmn mn vss 6f  $ estimated wire load

* SLAVE
xslave mp mn fp fn outp outn ibias vcc vss cml_latch k=10 ll=0.9u  $ 300 mV into 30 fF of fan-out
.ends sampler
