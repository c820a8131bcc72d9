* SOURCE UNIT
* Fingers stay at 10 um because with 100 um fingers the model needs about 0.2 V more Vsg for the same current.
* There is no output cascode: at ss_hot a pin at 0.95 V leaves only 0.19 V across the device.
.subckt bias_unit out pgate vdd
xp out pgate vdd vdd sg13_lv_pmos w=800u l=4u ng=80 ad=152p as=155p pd=830.4u ps=851u  $ near weak inversion at 100 uA so 0.19 V still saturates, l for Rout over 0 to 0.95 V
.ends bias_unit

.subckt bias iref ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 ib15 ib16 ib17 ib18 ib19 ib20 ib21 ib22 ib23
+ ib24 ib25 ib26 ib27 ib28 ib29 ib30 ib31 ib32 ib33 ib34 ib35 ib36 ib37 ib38 ib39 ib40 ib41 ib42 ib43 ib44 ib45 ib46 ib47
+ ib48 ib49 ib50 ib51 ib52 ib53 ib54 ib55 ib56 ib57 ib58 ib59 ib60 ib61 ib62 ib63 ib64 vdd vss

* REFERENCE SINK
* A low-voltage cascode keeps both mirror devices at the same Vds while the pMOS gate
* line moves between 0.70 V and 0.85 V over corners.
xrshift iref ngate vss rppd w=1u l=8u  $ 2.1 kohm, 0.21 V puts both mirror drains near 0.3 V
xncin ngate iref nsin vss sg13_lv_nmos w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u  $ keeps 0.2 V of Vds at 100 uA
xnmin nsin ngate vss vss sg13_lv_nmos w=80u l=16u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.64u  $ 1280 um2 for 0.1 mV sigma Vt, common to every output
xnmout nsout ngate vss vss sg13_lv_nmos w=80u l=16u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.64u  $ copy of xnmin
xncout pgate iref nsout vss sg13_lv_nmos w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u  $ copy of xncin

* PMOS GATE LINE
* The line holds about 2.6 nF of gate, so the outputs take about 10 us to reach 99 % after
* iref is applied. Benches start from the operating point.
xref pgate pgate vdd bias_unit

* OUTPUTS
xout0 ib0 pgate vdd bias_unit
xout1 ib1 pgate vdd bias_unit
xout2 ib2 pgate vdd bias_unit
xout3 ib3 pgate vdd bias_unit
xout4 ib4 pgate vdd bias_unit
xout5 ib5 pgate vdd bias_unit
xout6 ib6 pgate vdd bias_unit
xout7 ib7 pgate vdd bias_unit
xout8 ib8 pgate vdd bias_unit
xout9 ib9 pgate vdd bias_unit
xout10 ib10 pgate vdd bias_unit
xout11 ib11 pgate vdd bias_unit
xout12 ib12 pgate vdd bias_unit
xout13 ib13 pgate vdd bias_unit
xout14 ib14 pgate vdd bias_unit
xout15 ib15 pgate vdd bias_unit
xout16 ib16 pgate vdd bias_unit
xout17 ib17 pgate vdd bias_unit
xout18 ib18 pgate vdd bias_unit
xout19 ib19 pgate vdd bias_unit
xout20 ib20 pgate vdd bias_unit
xout21 ib21 pgate vdd bias_unit
xout22 ib22 pgate vdd bias_unit
xout23 ib23 pgate vdd bias_unit
xout24 ib24 pgate vdd bias_unit
xout25 ib25 pgate vdd bias_unit
xout26 ib26 pgate vdd bias_unit
xout27 ib27 pgate vdd bias_unit
xout28 ib28 pgate vdd bias_unit
xout29 ib29 pgate vdd bias_unit
xout30 ib30 pgate vdd bias_unit
xout31 ib31 pgate vdd bias_unit
xout32 ib32 pgate vdd bias_unit
xout33 ib33 pgate vdd bias_unit
xout34 ib34 pgate vdd bias_unit
xout35 ib35 pgate vdd bias_unit
xout36 ib36 pgate vdd bias_unit
xout37 ib37 pgate vdd bias_unit
xout38 ib38 pgate vdd bias_unit
xout39 ib39 pgate vdd bias_unit
xout40 ib40 pgate vdd bias_unit
xout41 ib41 pgate vdd bias_unit
xout42 ib42 pgate vdd bias_unit
xout43 ib43 pgate vdd bias_unit
xout44 ib44 pgate vdd bias_unit
xout45 ib45 pgate vdd bias_unit
xout46 ib46 pgate vdd bias_unit
xout47 ib47 pgate vdd bias_unit
xout48 ib48 pgate vdd bias_unit
xout49 ib49 pgate vdd bias_unit
xout50 ib50 pgate vdd bias_unit
xout51 ib51 pgate vdd bias_unit
xout52 ib52 pgate vdd bias_unit
xout53 ib53 pgate vdd bias_unit
xout54 ib54 pgate vdd bias_unit
xout55 ib55 pgate vdd bias_unit
xout56 ib56 pgate vdd bias_unit
xout57 ib57 pgate vdd bias_unit
xout58 ib58 pgate vdd bias_unit
xout59 ib59 pgate vdd bias_unit
xout60 ib60 pgate vdd bias_unit
xout61 ib61 pgate vdd bias_unit
xout62 ib62 pgate vdd bias_unit
xout63 ib63 pgate vdd bias_unit
xout64 ib64 pgate vdd bias_unit
.ends bias
