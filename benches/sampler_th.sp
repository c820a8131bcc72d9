* error sampler input offset at threshold code 0
.include spice/cml_bias.sp
.include spice/cml_tail.sp
.include spice/cml_follower.sp
.include spice/cml_latch.sp
.include spice/sampler_th.sp
.include spice/cml_demux12.sp

* SUPPLIES AND BIAS
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
ibias vdd ibias dc 200u
ibiasload vdd ibload dc 200u

* CLOCK
* One rising edge of ckp at 100 ps. The master tracks from the operating point, so every
* decision starts without memory of an earlier one.
vckp ckps 0 pulse({vcc-0.3} {vcc} 90p 20p 20p 1n 2n)
vckn ckns 0 pulse({vcc} {vcc-0.3} 90p 20p 20p 1n 2n)
rckp ckps ckp 50
rckn ckns ckn 50

* CODE 0
* Sign and magnitude low, so no DAC unit conducts and both preamp tails are equal.
vthsign thsign 0 dc 0
vth0 th0 0 dc 0
vth1 th1 0 dc 0
vth2 th2 0 dc 0
vth3 th3 0 dc 0
vth4 th4 0 dc 0

* DATA
* The summer's 75 ohm loads stand in as the source, 0.25 V under vcc.
vcm cm 0 dc {vcc-0.25}
vinp inps cm dc 0
vinn inns cm dc 0
rinp inps inp 75
rinn inns inn 75

* SAMPLER AND ITS DEMUX
* The error demux of the lane loads the outputs. Its clock stands still with the early
* latches transparent, so their data pairs track the sampler as they do half the time.
xdut inp inn ckp ckn thsign th0 th1 th2 th3 th4 outp outn ibias vcc vdd 0 sampler_th
vloadckp loadckp 0 dc {vcc-0.15}
vloadckn loadckn 0 dc {vcc-0.45}
xload outp outn loadckp loadckn l0p l0n l1p l1n ibload vcc 0 cml_demux12

* BISECTION
* The preamp and the master are single devices a side, so the offset runs well above
* the data sampler's and the search spans +-100 mV. A tera-ohm from every node to ground lets the operating point settle the emitters of the
* switched-off DAC units.
.options noinit rshunt=1e12
.control
let low = -0.1
let high = 0.1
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
