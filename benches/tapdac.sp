* LESTAP tap DAC transfer into the summer load
.include spice/cml_bias.sp
.include spice/cml_tail.sp
.include spice/summer.sp

* SUPPLIES AND BIAS
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
ibsum vdd ibsum 300u

* MAIN INPUT AT ZERO
vinp sinp 0 1.55
vinn sinn 0 1.55
rinp sinp inp 50
rinn sinn inn 50

* TAP DATA AT +1
vtapap stapap vcc 0
vtapan stapan vcc -0.3
vtapbp stapbp vcc 0
vtapbn stapbn vcc -0.3
rtapap stapap tapap 50
rtapan stapan tapan 50
rtapbp stapbp tapbp 50
rtapbn stapbn tapbn 50

* CODES
* The signed code of tap a is a DC source, decoded to sign and magnitude bits. Tap b sits at zero.
vcode code 0 0
bsign ssign 0 v={vdd}*u(v(code)+0.5)
bm0 sm0 0 v={vdd}*(floor(abs(v(code))+0.5) - 2*floor(floor(abs(v(code))+0.5)/2))
bm1 sm1 0 v={vdd}*(floor(floor(abs(v(code))+0.5)/2) - 2*floor(floor(abs(v(code))+0.5)/4))
bm2 sm2 0 v={vdd}*(floor(floor(abs(v(code))+0.5)/4) - 2*floor(floor(abs(v(code))+0.5)/8))
bm3 sm3 0 v={vdd}*(floor(floor(abs(v(code))+0.5)/8) - 2*floor(floor(abs(v(code))+0.5)/16))
bm4 sm4 0 v={vdd}*floor(floor(abs(v(code))+0.5)/16)
rasign ssign asign 1k
ram0 sm0 am0 1k
ram1 sm1 am1 1k
ram2 sm2 am2 1k
ram3 sm3 am3 1k
ram4 sm4 am4 1k
rbsign vdd bsign 1k
rbm0 0 bm0 1k
rbm1 0 bm1 1k
rbm2 0 bm2 1k
rbm3 0 bm3 1k
rbm4 0 bm4 1k

xsum inp inn tapap tapan tapbp tapbn asign am0 am1 am2 am3 am4 bsign bm0 bm1 bm2 bm3 bm4
+ sump sumn ibsum vcc vdd 0 summer

* START-UP KICK CURRENT
* Channel current of each DAC's kick follower and its diode into nref, which the kick's latch
* must hold off in every DC solution.
.save all @n.xsum.xtapa.xkick.nsg13_lv_nmos[ids] @n.xsum.xtapa.xclamp.nsg13_lv_nmos[ids]
+ @n.xsum.xtapb.xkick.nsg13_lv_nmos[ids] @n.xsum.xtapb.xclamp.nsg13_lv_nmos[ids]

.control
set noaskquit

* CODE SWEEP
* The operating point does not converge from scratch once the HBT self-heating meets a hot
* corner, so there the codes are swept at 27 C first and then again at the corner, starting from
* the 27 C solution. Only the last pass over the codes is used.
let total = 0
let corner = $temp
if corner < 60
  dc vcode -31 31 1
else
  let tstep = corner - 27
  dc vcode -31 31 1 temp 27 $&corner $&tstep
end
let vd = 1000*(v(sump) - v(sumn))
let total = length(vd)
if total < 63
  echo "tapdac: the code sweep stopped early"
  quit 1
end
let out = vd[total-63,total-1]

* FIGURES
let up = out[62] - out[31]
let down = out[31] - out[0]
let full_scale_mv = up
if down < up
  let full_scale_mv = down
end
let steps = out[1,62] - out[0,61]
let max_step_mv = maximum(abs(steps))
let reversals = 0
let k = 0
while k < 62
  if steps[k] < 0
    let reversals = reversals + 1
  end
  let k = k + 1
end
let kicka = abs(@n.xsum.xtapa.xkick.nsg13_lv_nmos[ids]) + abs(@n.xsum.xtapa.xclamp.nsg13_lv_nmos[ids])
let kickb = abs(@n.xsum.xtapb.xkick.nsg13_lv_nmos[ids]) + abs(@n.xsum.xtapb.xclamp.nsg13_lv_nmos[ids])
let kicks = kicka[total-63,total-1]
if maximum(kickb[total-63,total-1]) > maximum(kicks)
  let kicks = kickb[total-63,total-1]
end
let kick_off_ua = 1e6*maximum(kicks)
print full_scale_mv max_step_mv reversals kick_off_ua
quit 0
.endc
.end
