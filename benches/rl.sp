* differential return loss at the receiver pad
.include spice/rx_term.sp
.include spice/ctle_stage.sp
.include spice/ctle_load.sp
.include spice/ctle_load_split.sp

* SUPPLIES AND BIAS
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
iref1 vdd ibias1 500u
iref2 vdd ibias2 500u

* BOOST AT MID CODE
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 {vdd}
rcode0 code0 boost0 1k
rcode1 code1 boost1 1k
rcode2 code2 boost2 1k

* 100 OHM DIFFERENTIAL PORT
* Blocking capacitors leave the input common mode to rx_term.
vportp portp 0 dc 0 ac 0.5
vportn portn 0 dc 0 ac -0.5
rportp portp blockp 50
rportn portn blockn 50
cblockp blockp padp 1u
cblockn blockn padn 1u
cpadp padp 0 200f  $ estimated wire load, pad
cpadn padn 0 200f  $ estimated wire load, pad

* TERMINATION AND CTLE
xterm padp padn inp inn vcc 0 rx_term
xstage1 inp inn midp midn l1p l1n boost0 boost1 boost2 ibias1 vcc vdd 0 ctle_stage
xload1 l1p l1n vcc 0 ctle_load_split
xstage2 midp midn outp outn l2p l2n boost0 boost1 boost2 ibias2 vcc vdd 0 ctle_stage
xload2 l2p l2n vcc 0 ctle_load

.control
set noaskquit
ac lin 500 10meg 5g
* With 1 V of differential EMF behind 100 ohm, Sdd11 is twice the pad voltage less one.
let gamma = 2*(v(padp)-v(padn)) - 1
let loss = -db(gamma)
let worst = vecmin(loss)
echo "min_db = $&worst"
.endc
.end
