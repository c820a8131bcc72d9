* Floating-tap select and half-rate interleave

* MUX CELL
* Pair a passes while cka is high. The tail is on only while sel is high.
.subckt tap_mux_cell ap an bp bn cka ckb outp outn nbias sel vcc vss
xa1 outn ap ea vss npn13G2 Nx=1
xa2 outp an ea vss npn13G2 Nx=1
xb1 outn bp eb vss npn13G2 Nx=1
xb2 outp bn eb vss npn13G2 Nx=1
xca ea cka tail vss npn13G2 Nx=1
xcb eb ckb tail vss npn13G2 Nx=1
xt tail nbias te vss npn13G2 Nx=1 m=12  $ 1.2 mA at the reference density
xr te sw vss rppd w=6.77u l=2u  $ 86 ohm, 11 ohm short of a plain 12-unit tail to make up for the switch
xs sw sel vss vss sg13_lv_nmos w=50u l=0.13u ad=14.5p as=14.5p pd=100.6u ps=100.6u  $ 11 ohm at tt
.ends tap_mux_cell

.subckt tap_mux e0p e0n e1p e1n e2p e2n e3p e3n o0p o0n o1p o1n o2p o2n o3p o3n ckp ckn pos0 pos1 dp dn ibias vcc vdd vss  $ ibias 2 x 100 uA
xbias ibias vss cml_bias n=2  $ 2.0 mA of tails, base current under 1/25 of ibias at beta 380

* STAGE SELECT
xi0p pos0b pos0 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xi0n pos0b pos0 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xi1p pos1b pos1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xi1n pos1b pos1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xnor0 pos0 pos1 sel0 vdd vss tap_mux_nor
xnor1 pos0b pos1 sel1 vdd vss tap_mux_nor
xnor2 pos0 pos1b sel2 vdd vss tap_mux_nor
xnor3 pos0b pos1b sel3 vdd vss tap_mux_nor

* CLOCK FOLLOWER
* ckh is high while CKD is high, ckl while CKD is low.
xf ckp ckn ckh ckl ibias vcc vss cml_follower k=4  $ 0.4 mA per side for the falling edge into four clock bases

* MUX CELLS
* Positions 2 and 4 pass E while CKD is low, positions 3 and 5 pass O.
xc0 e0p e0n o0p o0n ckl ckh dp dn ibias sel0 vcc vss tap_mux_cell
xc1 o1p o1n e1p e1n ckl ckh dp dn ibias sel1 vcc vss tap_mux_cell
xc2 e2p e2n o2p o2n ckl ckh dp dn ibias sel2 vcc vss tap_mux_cell
xc3 o3p o3n e3p e3n ckl ckh dp dn ibias sel3 vcc vss tap_mux_cell

* LOAD
xrp vcc dp vss rppd w=1u l=0.70u  $ 250 ohm for 300 mV at 1.2 mA
xrn vcc dn vss rppd w=1u l=0.70u
cwp dp vss 10f  $ estimated wire load
cwn dn vss 10f  $ estimated wire load
.ends tap_mux

* NOR2 FOR THE SELECT DECODE
.subckt tap_mux_nor a b y vdd vss
xpa mid a vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xpb y b mid vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xna y a vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xnb y b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
.ends tap_mux_nor
