* CTLE SPLIT LOAD
* The first stage's load. A common resistor carries both sides' current and a smaller one sits
* under it on each side. The common mode drop is I RL, as in ctle_load, so the followers, the
* second stage's input and every tail keep their operating point, while the differential load
* is RL / 3.5 (10.9 dB less gain). The second stage then stays linear at the full launch swing.
* A cut of 9.5 dB (RL / 3 a side) still took tap A to 23 of its 31 codes at ss_hot, boost 7.
* Every part is ctle_load's device widened, so ratio and temperature trim follow ctle_load.
.subckt ctle_load_split loadp loadn vcc vss
xrsc vcc topc vss rsil w=10.26u l=9.6u  $ common trim, 2.8 x xrsp of ctle_load
xrlc topc common vss rppd w=16.8u l=2u  $ common part, RL / 2.8 = 5/14 RL
xrsp common topp vss rsil w=12.83u l=9.6u  $ trim, 3.5 x ctle_load's width
xrsn common topn vss rsil w=12.83u l=9.6u  $ matched to xrsp
xrlp topp loadp vss rppd w=21u l=2u  $ RL / 3.5 sets the gain
xrln topn loadn vss rppd w=21u l=2u  $ matched to xrlp
.ends ctle_load_split
