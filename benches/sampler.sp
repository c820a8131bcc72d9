* sampler input offset
.include spice/cml_bias.sp
.include spice/cml_tail.sp
.include spice/cml_follower.sp
.include spice/cml_latch.sp
.include spice/sampler.sp

* SUPPLIES AND BIAS
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
ibias vdd ibias dc 200u

* CLOCK
* One rising edge of ckp at 100 ps. The master tracks from the operating point, so every
* decision starts without memory of an earlier one.
vckp ckps 0 pulse({vcc-0.3} {vcc} 90p 20p 20p 1n 2n)
vckn ckns 0 pulse({vcc} {vcc-0.3} 90p 20p 20p 1n 2n)
rckp ckps ckp 50
rckn ckns ckn 50

* DATA
* The summer's 75 ohm loads stand in as the source, 0.25 V under vcc.
vcm cm 0 dc {vcc-0.25}
vinp inps cm dc 0
vinn inns cm dc 0
rinp inps inp 75
rinn inns inn 75

* SAMPLER AND FAN-OUT
xdut inp inn ckp ckn outp outn ibias vcc 0 sampler
cloadp outp 0 30f  $ next flip-flop, demux, two tap muxes and wire
cloadn outn 0 30f

* BISECTION
.options noinit rshunt=1e12
.control
let low = -0.04
let high = 0.04
let step = 0
while step < 16
  let middle = (low + high) / 2
  let half = middle / 2
  alter vinp dc = half
  alter vinn dc = -half
  tran 0.25p 200p
  let decision = v(outp) - v(outn)
  let last = length(decision) - 1
  if decision[last] > 0
    let high = middle
  else
    let low = middle
  end
  destroy all
  let step = step + 1
end
let offset_mv = 500 * (low + high)
print offset_mv
.endc
.end
