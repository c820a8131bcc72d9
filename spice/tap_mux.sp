* MUX CELL
* Pair a passes while cka is high. The tail always carries its 1.2 mA. A deselected cell
* parks its dummy base 0.2 vcc under vcc, above the clock high level, so the dummy takes the
* whole tail into vcc and the clock and data pairs carry only their bleeds. Each bleed puts
* about 1 mV of its pair's data on outp/outn, 1.3 mV with bcs resistors at 110 C.
.subckt tap_mux_cell ap an bp bn cka ckb outp outn nbias sel vcc vss
xa1 outn ap ea vss npn13G2 Nx=1
xa2 outp an ea vss npn13G2 Nx=1
xb1 outn bp eb vss npn13G2 Nx=1
xb2 outp bn eb vss npn13G2 Nx=1
xca ea cka tail vss npn13G2 Nx=1
xcb eb ckb tail vss npn13G2 Nx=1
xt tail nbias vss cml_tail k=12  $ 1.2 mA into 250 ohm for 300 mV
xbla ea vss vss rhigh w=0.5u l=160u  $ 520 kohm, 3.5 uA at tt
xblb eb vss vss rhigh w=0.5u l=160u

* DUMMY
* The diode holds the dummy collector a Vbe under vcc, so the off dummy stays under 1.6 V
* of Vce while the clocks pull the tail down.
xd dc park tail vss npn13G2 Nx=1
xdd vcc vcc dc vss npn13G2 Nx=1
xbld dc vss vss rhigh w=0.5u l=160u  $ keeps the diode on while the dummy is off

* PARK LEVEL
* A divider sets park 0.2 vcc under vcc, and the switch pulls it to about 0.42 vcc while
* the cell is selected. The switch is a thick-oxide nMOS because its drain sees up to 2.1 V.
xra vcc park vss rppd w=1u l=19.2u  $ 5 kohm
xrk park vss vss rppd w=0.5u l=38.7u  $ 20 kohm
xrs park pd vss rppd w=1u l=15.2u  $ 4 kohm
xs pd sel vss vss sg13_hv_nmos w=20u l=0.45u  $ 0.5 mA at 1 V and ss_hot, under 0.3 mA needed
.ends tap_mux_cell

* NOR2 FOR THE STAGE DECODE
.subckt tap_mux_nor a b y vdd vss
xpa mid a vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.4p as=0.4p pd=3.1u ps=3.1u
xpb y b mid vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.4p as=0.4p pd=3.1u ps=3.1u
xna y a vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.3u ps=1.3u
xnb y b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.3u ps=1.3u
.ends tap_mux_nor

.subckt tap_mux e0p e0n e1p e1n e2p e2n e3p e3n o0p o0n o1p o1n o2p o2n o3p o3n ckp ckn pos0 pos1 dp dn ibias vcc vdd vss  $ ibias 2 x 100 uA
xbias ibias vss cml_bias n=2  $ 5.6 mA of tails, base current 1/14 of ibias at beta 380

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
