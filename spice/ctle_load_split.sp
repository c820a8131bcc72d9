* CTLE SPLIT LOAD
* The first stage's load. A common third of RL carries both sides' current and a third of RL
* sits under it on each side, so the output common mode is that of ctle_load while the
* differential gain is a third (9.5 dB less). The second stage then stays linear at the full
* launch swing, and the followers, the second stage's input and every tail keep their
* operating point.
* Each third is three RL devices in parallel, so ratio and temperature trim follow ctle_load.
.subckt ctle_load_split loadp loadn vcc vss
xrsc vcc topc vss rsil w=3.665u l=9.6u m=3  $ common trim, carries both sides
xrlc topc common vss rppd w=6u l=2u m=3  $ common third of RL
xrsp common topp vss rsil w=3.665u l=9.6u m=3  $ trim, a third of ctle_load's
xrsn common topn vss rsil w=3.665u l=9.6u m=3  $ matched to xrsp
xrlp topp loadp vss rppd w=6u l=2u m=3  $ a third of RL, sets the gain
xrln topn loadn vss rppd w=6u l=2u m=3  $ matched to xrlp
.ends ctle_load_split
