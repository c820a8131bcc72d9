* CTLE LOAD
* RL is rppd with an rsil fifth on top. The rsil's +3100 ppm/K offsets the rise of 2/gm with
* temperature, which would otherwise move the DC gain by 0.7 dB between ss_hot and ff_cold.
* RL and every RE of the stage are 1.25 times what the same DC gain needed at first. The top
* code is capped by the emitter impedance that CE cannot bypass, which does not grow with them,
* so code 7 gained 3.5 dB at 110 C with bcs passives.
.subckt ctle_load loadp loadn vcc vss
xrsp vcc topp vss rsil w=3.665u l=9.6u  $ RL temperature trim, about 21 ohm
xrsn vcc topn vss rsil w=3.665u l=9.6u  $ matched to xrsp
xrlp topp loadp vss rppd w=6u l=2u  $ RL, same l as RE so the ratio holds over corners
xrln topn loadn vss rppd w=6u l=2u  $ matched to xrlp
.ends ctle_load
