* 1:4 DEMUX TREE
* out0..out3 carry four consecutive input bits in time order (out0 earliest) for either
* state of the dividers. The divider state only sets where the 4-bit groups begin.
* ck1g25 must change near ck2g5 falling, mid-way through the first stage's output bits,
* so ck1g25 comes from a cml_div2 clocked by ck2g5 (use its Q output when ck2g5 is a Q output).
.subckt cml_demux14 inp inn ck2g5p ck2g5n ck1g25p ck1g25n out0p out0n out1p out1n out2p out2n out3p out3n ibias0 ibias1 ibias2 vcc vss $ ibias0, ibias1, ibias2 each 2 x 100 uA
xfirst inp inn ck2g5p ck2g5n earlyp earlyn latep laten ibias0 vcc vss cml_demux12 k=2  $ 5 Gb/s in, 1.4 mA
xsecond0 earlyp earlyn ck1g25p ck1g25n out0p out0n out2p out2n ibias1 vcc vss cml_demux12 k=1  $ 2.5 Gb/s in, 0.9 mA
xsecond1 latep laten ck1g25p ck1g25n out1p out1n out3p out3n ibias2 vcc vss cml_demux12 k=1
.ends cml_demux14
