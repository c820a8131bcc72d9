* 1:4 DEMUX TREE
* out0 to out3 carry four consecutive input bits, out0 the earliest, for either divider state.
* The divider state only sets where a group of four begins.
* The first stage loads its outputs on ck2g5 rising, so ck1g25 should switch near ck2g5 falling.
* Taking ck2g5 from Q of a cml_div2 and ck1g25 from Q of a second cml_div2 clocked by that Q
* does this exactly. With ck2g5 from I of the first divider and ck1g25 still from Q of the
* second, the second stage samples 100 ps late in its 400 ps bit, which leaves over 100 ps of hold.
.subckt cml_demux14 inp inn ck2g5p ck2g5n ck1g25p ck1g25n out0p out0n out1p out1n out2p out2n out3p out3n ibias0 ibias1 ibias2 vcc vss $ ibias0, ibias1, ibias2 each 2 x 100 uA
xfirst inp inn ck2g5p ck2g5n earlyp earlyn latep laten ibias0 vcc vss cml_demux12 k=2  $ 5 Gb/s in, 1.4 mA
xsecond0 earlyp earlyn ck1g25p ck1g25n out0p out0n out2p out2n ibias1 vcc vss cml_demux12 k=1  $ 2.5 Gb/s in, 0.9 mA
xsecond1 latep laten ck1g25p ck1g25n out1p out1n out3p out3n ibias2 vcc vss cml_demux12 k=1
.ends cml_demux14
