* error sampler threshold transfer
.include spice/cml_bias.sp
.include spice/cml_tail.sp
.include spice/cml_follower.sp
.include spice/cml_latch.sp
.include spice/sampler_th.sp

* SUPPLIES AND BIAS
* The bench powers up from zero (uic) and then steps through every code in one transient, as
* the lane does, because an operating point per code failed at ss_cold_high with a time step
* too small. Each rail follows its source through a 0.5 ns RC, so it ramps in that run and is
* exact at an operating point, and the reference current follows vdd.
vvccs vccs 0 {vcc}
rvccs vccs vccr 1k
cvccs vccr 0 0.5p
evcc vcc 0 vccr 0 1
vvdds vdds 0 {vdd}
rvdds vdds vddr 1k
cvdds vddr 0 0.5p
evdd vdd 0 vddr 0 1
gbias vdd ibias vdd 0 {200u/vdd}  $ 200 uA

* SLOTS
* Each code holds for one slot, and the figures are read in its last nanosecond.
.param slot=5.5n
.param first=17.27n  $ first slot read, so that the clock edges fall 0.75 and 0.3 ns before each slot ends
.param rest=6  $ slots at code 0 between the halves

* CLOCK
* Two rising edges a slot, 450 ps apart, the first 0.75 ns before the slot ends. The master
* tracks between them. The first edge is at 20 ps, so a run from an operating point also
* makes one decision, at 110 ps.
vckl ckl vcc -0.3
vck1 ck1 ckl pulse(0 0.3 20p 20p 20p 80p {slot})
vck2 ckps ck1 pulse(0 0.3 470p 20p 20p 80p {slot})
vckn1 ckn1 vcc pulse(0 -0.3 20p 20p 20p 80p {slot})
vckn2 ckns ckn1 pulse(0 -0.3 470p 20p 20p 80p {slot})
rckp ckps ckp 50
rckn ckns ckn 50

* DATA
* The summer's 75 ohm loads stand in as the source, 0.25 V under vcc. inn mirrors inp
* about the common mode, so one source sets the differential input.
vcm cm vcc dc -0.25
vinp inps hold dc 0
bhold hold cm v=v(servo)+v(nudge)
einn inns cm inps cm -1
rinp inps inp 75
rinn inns inn 75

* NULLING LOOP
* In each slot an integrator moves the input until the preamp output is zero, with a time
* constant near 0.25 ns, and holds it from 0.95 ns before the slot ends. The input then
* steps 0.2 mV below that zero for the first decision and 0.2 mV above it for the second.
vgate gate 0 pulse(0 1 {first-slot+20p} 20p 20p {slot-1.01n} {slot})
bservo servo 0 i=2.6m*v(gate)*(v(xdut.pp)-v(xdut.pn))
cservo servo 0 1p
vnudge nudge 0 pwl(0 0 {slot-0.93n} 0 {slot-0.91n} -0.1m {slot-0.55n} -0.1m {slot-0.53n} 0.1m
+ {slot-0.1n} 0.1m {slot-0.08n} 0 {slot} 0) r=0 td={first}

* CODE
* The magnitude counts up from 0 to 31 with the sign low, rests at 0, and counts up again
* with the sign high, so that no slot is read just after many units have switched off: an
* off unit's emitter floats and its current dies away over tens of nanoseconds. The loop
* settles at code 0 in the slot before the first.
.param sign=0 bit0=0 bit1=0 bit2=0 bit3=0 bit4=0
.param second={first+(32+rest)*slot}
vneg neg 0 pulse(0 1 {first} 20p 20p {32*slot-20p} 1)
vpos pos 0 pulse(0 1 {second} 20p 20p 1 2)
vcn0 cn0 0 pulse(0 1 {first+slot} 20p 20p {slot-20p} {2*slot})
vcn1 cn1 0 pulse(0 1 {first+2*slot} 20p 20p {2*slot-20p} {4*slot})
vcn2 cn2 0 pulse(0 1 {first+4*slot} 20p 20p {4*slot-20p} {8*slot})
vcn3 cn3 0 pulse(0 1 {first+8*slot} 20p 20p {8*slot-20p} {16*slot})
vcn4 cn4 0 pulse(0 1 {first+16*slot} 20p 20p {16*slot-20p} {32*slot})
vcp0 cp0 0 pulse(0 1 {second+slot} 20p 20p {slot-20p} {2*slot})
vcp1 cp1 0 pulse(0 1 {second+2*slot} 20p 20p {2*slot-20p} {4*slot})
vcp2 cp2 0 pulse(0 1 {second+4*slot} 20p 20p {4*slot-20p} {8*slot})
vcp3 cp3 0 pulse(0 1 {second+8*slot} 20p 20p {8*slot-20p} {16*slot})
vcp4 cp4 0 pulse(0 1 {second+16*slot} 20p 20p {16*slot-20p} {32*slot})
bsign signs 0 v=v(vdd)*({sign}+v(pos))
bth0 th0s 0 v=v(vdd)*({bit0}+v(neg)*v(cn0)+v(pos)*v(cp0))
bth1 th1s 0 v=v(vdd)*({bit1}+v(neg)*v(cn1)+v(pos)*v(cp1))
bth2 th2s 0 v=v(vdd)*({bit2}+v(neg)*v(cn2)+v(pos)*v(cp2))
bth3 th3s 0 v=v(vdd)*({bit3}+v(neg)*v(cn3)+v(pos)*v(cp3))
bth4 th4s 0 v=v(vdd)*({bit4}+v(neg)*v(cn4)+v(pos)*v(cp4))
rsign signs thsign 1k
rth0 th0s th0 1k
rth1 th1s th1 1k
rth2 th2s th2 1k
rth3 th3s th3 1k
rth4 th4s th4 1k

* SAMPLER AND LOAD
xdut inp inn ckp ckn thsign th0 th1 th2 th3 th4 outp outn ibias vcc vdd 0 sampler_th
cloadp outp 0 20f  $ one demux input and wire
cloadn outn 0 20f

* SOLVER
* A tera-ohm from every node to ground lets the operating point settle the emitters of
* switched-off DAC units, which otherwise float and stall the solver at ff_cold.
.options noinit rshunt=1e12

.control
set noaskquit
setplot const
* slot, first and rest as in the netlist
let slot = 5.5e-9
let first = 17.27e-9
let second = first + (32 + 6)*slot
let grid = 5e-12
let threshold = vector(63)*0
let below = vector(63)*0
let above = vector(63)*0
let last = vector(1)
let max_step = 0
let failed = 0

* POWER-UP AND EVERY CODE
* The clock edges stopped the run with a time step too small after a NaN from the npn13G2
* temperature limiter, as in the taps bench. A truncation tolerance of 1 in place of 7 and
* reltol 1e-4 let it run.
option trtol=1 reltol=1e-4
tran 5p 402.27n 0 10p uic
let last[0] = time[length(time)-1]
if last < 402.26e-9
  echo "thdac: the run stopped early"
  quit 1
end
linearize v(inps) v(cm) v(outp) v(outn)
let input = 2*(v(inps)-v(cm))
let decision = v(outp)-v(outn)

* THRESHOLD PER CODE
* Entry c + 31 holds code c. A code counts only if the sampler decides low 0.2 mV below the
* held zero and high 0.2 mV above it.
let index = 0
while index < 63
  let code = index - 31
  let start = second + code*slot
  if code < 0
    let start = first - code*slot
  end
  let threshold[index] = input[floor((start + slot - 0.94e-9)/grid + 0.5)]
  let below[index] = decision[floor((start + slot - 0.655e-9)/grid + 0.5)]
  let above[index] = decision[floor((start + slot - 0.205e-9)/grid + 0.5)]
  let threshold_mv = 1000*threshold[index]
  echo code $&code threshold $&threshold_mv mV
  if below[index] > 0
    echo "thdac: code $&code decides high below its zero"
    let failed = failed + 1
  end
  if above[index] < 0
    echo "thdac: code $&code decides low above its zero"
    let failed = failed + 1
  end
  if index > 0
    let step = abs(threshold[index] - threshold[index - 1])
    if step > max_step
      let max_step = step
    end
  end
  let index = index + 1
end

if failed = 0
  let full_scale_mv = 1000*threshold[62]
  if -threshold[0] < threshold[62]
    let full_scale_mv = -1000*threshold[0]
  end
  let max_step_mv = 1000*max_step
  print full_scale_mv
  print max_step_mv
else
  echo threshold search failed
end
.endc
.end
