* MUX CELL
* Pair a passes while cka is high. The switch closes the tail emitter resistor to vss while
* sel is high. A deselected cell keeps about 9 uA through xtrickle, because a tail npn with
* no current at all stalls the simulator at the clock edges. Each unused stage then puts
* about 2 mV of its data on dp/dn, which the tap DAC pair ignores.
.subckt tap_mux_cell ap an bp bn cka ckb outp outn nbias sel vcc vss
xa1 outn ap ea vss npn13G2 Nx=1
xa2 outp an ea vss npn13G2 Nx=1
xb1 outn bp eb vss npn13G2 Nx=1
xb2 outp bn eb vss npn13G2 Nx=1
xca ea cka tail vss npn13G2 Nx=1
xcb eb ckb tail vss npn13G2 Nx=1
xt tail nbias te vss npn13G2 Nx=1 m=12  $ 1.2 mA into 250 ohm for 300 mV
xr te sw vss rppd w=6.77u l=2u  $ 86 ohm, with the switch the 97 ohm of a 12-unit tail
xs sw sel vss vss sg13_lv_nmos w=50u l=0.13u ad=14.5p as=14.5p pd=100.6u ps=100.6u  $ 11 ohm at tt
xtrickle sw vss vss rppd w=0.5u l=58u  $ 30 kohm
.ends tap_mux_cell

* NOR2 FOR THE STAGE DECODE
.subckt tap_mux_nor a b y vdd vss
xpa mid a vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.4p as=0.4p pd=3.1u ps=3.1u
xpb y b mid vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.4p as=0.4p pd=3.1u ps=3.1u
xna y a vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.3u ps=1.3u
xnb y b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.3u ps=1.3u
.ends tap_mux_nor

.subckt tap_mux e0p e0n e1p e1n e2p e2n e3p e3n o0p o0n o1p o1n o2p o2n o3p o3n ckp ckn pos0 pos1 dp dn ibias vcc vdd vss  $ ibias 2 x 100 uA
xbias ibias vss cml_bias n=2  $ 2.0 mA of tails, base current under 1/25 of ibias at beta 380

* STAGE DECODE
* sel0..sel3 is high for the stage k - 2 chosen by pos1 pos0.
xi0p pos0b pos0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.2p as=0.2p pd=1.9u ps=1.9u
xi0n pos0b pos0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.3u ps=1.3u
xi1p pos1b pos1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.2p as=0.2p pd=1.9u ps=1.9u
xi1n pos1b pos1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.3u ps=1.3u
xsel0 pos0 pos1 sel0 vdd vss tap_mux_nor
xsel1 pos0b pos1 sel1 vdd vss tap_mux_nor
xsel2 pos0 pos1b sel2 vdd vss tap_mux_nor
xsel3 pos0b pos1b sel3 vdd vss tap_mux_nor

* CLOCK FOLLOWER
* ckh is high while CKD is high, ckl while CKD is low.
xf ckp ckn ckh ckl ibias vcc vss cml_follower k=4  $ 0.4 mA a side for the falling edge into four clock bases

* MUX CELLS
* Positions 2 and 4 pass E while CKD is low, positions 3 and 5 pass O.
xc0 e0p e0n o0p o0n ckl ckh dp dn ibias sel0 vcc vss tap_mux_cell
xc1 o1p o1n e1p e1n ckl ckh dp dn ibias sel1 vcc vss tap_mux_cell
xc2 e2p e2n o2p o2n ckl ckh dp dn ibias sel2 vcc vss tap_mux_cell
xc3 o3p o3n e3p e3n ckl ckh dp dn ibias sel3 vcc vss tap_mux_cell

* LOAD
xrp vcc dp vss rppd w=1u l=0.70u  $ 250 ohm
xrn vcc dn vss rppd w=1u l=0.70u
cwp dp vss 10f  $ estimated wire load
cwn dn vss 10f  $ estimated wire load
.ends tap_mux
