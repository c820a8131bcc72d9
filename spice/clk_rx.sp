.subckt clk_rx ip in qp qn oip oin oqp oqn ibias vcc vss  $ ibias 3 x 100 uA
xbias ibias vss cml_bias n=3
xcbias ibias vss cap_cmim w=26u l=26u  $ 1 pF, so that one channel tail swing does not move the other

* I CHANNEL
xqip oin ip taili vss npn13G2 Nx=1  $ 3 mA, near peak fT
xqin oip in taili vss npn13G2 Nx=1
xrti taili ctaili vss rppd w=4u l=0.5u  $ 50 ohm, holds the tail Vce under 1.6 V at ff_cold
xti ctaili ibias vss cml_tail k=30
xrip vcc oip vss rppd w=2u l=0.5u  $ 100 ohm, 300 mV at 3 mA
xrin vcc oin vss rppd w=2u l=0.5u

* Q CHANNEL
xqqp oqn qp tailq vss npn13G2 Nx=1
xqqn oqp qn tailq vss npn13G2 Nx=1
xrtq tailq ctailq vss rppd w=4u l=0.5u
xtq ctailq ibias vss cml_tail k=30
xrqp vcc oqp vss rppd w=2u l=0.5u
xrqn vcc oqn vss rppd w=2u l=0.5u

cwip oip vss 10f  $ estimated wire load
cwin oin vss 10f  $ estimated wire load
cwqp oqp vss 10f  $ estimated wire load
cwqn oqn vss 10f  $ estimated wire load
.ends clk_rx
