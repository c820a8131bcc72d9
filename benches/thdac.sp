* error sampler threshold transfer
.include spice/cml_bias.sp
.include spice/cml_tail.sp
.include spice/cml_follower.sp
.include spice/cml_latch.sp
.include spice/sampler_th.sp

* SUPPLIES AND BIAS
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
ibias vdd ibias dc 200u

* CLOCK
* One rising edge of ckp at 30 ps. The master tracks from the operating point, so every
* decision starts without memory of an earlier one.
vckp ckps 0 pulse({vcc-0.3} {vcc} 20p 20p 20p 1n 2n)
vckn ckns 0 pulse({vcc} {vcc-0.3} 20p 20p 20p 1n 2n)
rckp ckps ckp 50
rckn ckns ckn 50

* DATA
* The summer's 75 ohm loads stand in as the source, 0.25 V under vcc. inn mirrors inp
* about the common mode, so one source sets the differential input.
vcm cm 0 dc {vcc-0.25}
vinp inps cm dc 0
einn inns cm inps cm -1
rinp inps inp 75
rinn inns inn 75

* CODE
.param sign=0 bit0=0 bit1=0 bit2=0 bit3=0 bit4=0
vsign signs 0 dc {sign*vdd}
vth0 th0s 0 dc {bit0*vdd}
vth1 th1s 0 dc {bit1*vdd}
vth2 th2s 0 dc {bit2*vdd}
vth3 th3s 0 dc {bit3*vdd}
vth4 th4s 0 dc {bit4*vdd}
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

* THRESHOLD SEARCH
* For every code a DC sweep finds where the preamp output crosses zero, and two clocked
* decisions 0.2 mV either side confirm that the sampler flips there. Where they do not, a
* clocked bisection over 20 mV around it takes over.
.control
* Vectors made before the first analysis live in the constant plot and outlive destroy.
let code = -31
let found = 0
let previous = 0
let lsb = 0.006
let full_negative = 0
let full_positive = 0
let max_step = 0
let magnitude = 0
let guess = 0
let start = 0
let stop = 0
let zero_found = 0
let attempt = 0
let zero = 0
let threshold = 0
let low = 0
let high = 0
let half = 0
let low_reads = 0
let high_reads = 0
let step = 0
let middle = 0
let threshold_mv = 0
let difference = 0
let full_scale_mv = 0
let max_step_mv = 0

while code < 32
  * code bits
  * Each code starts from a fresh operating point. Solved from the previous code's state,
  * the DC sweep once landed in a self-heating runaway state with the bias line at 0.1 V.
  let magnitude = abs(code)
  if code >= 0
    alterparam sign = 1
  else
    alterparam sign = 0
  end
  if magnitude - 2 * floor(magnitude / 2) > 0
    alterparam bit0 = 1
  else
    alterparam bit0 = 0
  end
  if floor(magnitude / 2) - 2 * floor(magnitude / 4) > 0
    alterparam bit1 = 1
  else
    alterparam bit1 = 0
  end
  if floor(magnitude / 4) - 2 * floor(magnitude / 8) > 0
    alterparam bit2 = 1
  else
    alterparam bit2 = 0
  end
  if floor(magnitude / 8) - 2 * floor(magnitude / 16) > 0
    alterparam bit3 = 1
  else
    alterparam bit3 = 0
  end
  if floor(magnitude / 16) > 0
    alterparam bit4 = 1
  else
    alterparam bit4 = 0
  end
  reset

  * preamp zero
  let guess = code * lsb
  let start = guess / 2 - 0.002
  let stop = guess / 2 + 0.002
  if code = -31
    let start = -0.2
    let stop = 0
  end
  let zero_found = 0
  let attempt = 0
  while attempt < 2
    dc vinp $&start $&stop 0.0001
    let input = 2 * (v(inps) - v(cm))
    let preamp = v(xdut.pp) - v(xdut.pn)
    let points = length(preamp)
    let index = 1
    while index < points
      if preamp[index - 1] < 0
        if preamp[index] >= 0
          let zero = input[index - 1] - preamp[index - 1] * (input[index] - input[index - 1]) / (preamp[index] - preamp[index - 1])
          let zero_found = 1
          let index = points
        end
      end
      let index = index + 1
    end
    destroy all
    if zero_found = 1
      let attempt = 2
    else
      let start = -0.2
      let stop = 0.2
      let attempt = attempt + 1
    end
  end

  * clocked confirmation
  let threshold = zero
  let low = zero - 0.0002
  let high = zero + 0.0002
  let half = low / 2
  alter vinp dc = half
  tran 0.5p 110p
  let decision = v(outp) - v(outn)
  let low_reads = decision[length(decision) - 1]
  destroy all
  let half = high / 2
  alter vinp dc = half
  tran 0.5p 110p
  let decision = v(outp) - v(outn)
  let high_reads = decision[length(decision) - 1]
  destroy all
  if low_reads > 0
    let low = zero - 0.01
    let high = zero + 0.01
  end
  if high_reads < 0
    let low = zero - 0.01
    let high = zero + 0.01
  end
  if high - low > 0.001
    let step = 0
    while step < 8
      let middle = (low + high) / 2
      let half = middle / 2
      alter vinp dc = half
      tran 0.5p 110p
      let decision = v(outp) - v(outn)
      if decision[length(decision) - 1] > 0
        let high = middle
      else
        let low = middle
      end
      destroy all
      let step = step + 1
    end
    let threshold = (low + high) / 2
  end

  * transfer figures
  if zero_found = 1
    let found = found + 1
  end
  let threshold_mv = 1000 * threshold
  echo code $&code threshold $&threshold_mv mV
  if code > -31
    let difference = abs(threshold - previous)
    if difference > max_step
      let max_step = difference
    end
  end
  if code = -31
    let full_negative = -threshold
  end
  if code = 31
    let full_positive = threshold
  end
  if code = -30
    let lsb = threshold - previous
  end
  let previous = threshold
  let code = code + 1
end

if found = 63
  let full_scale_mv = 1000 * full_positive
  if full_negative < full_positive
    let full_scale_mv = 1000 * full_negative
  end
  let max_step_mv = 1000 * max_step
  print full_scale_mv
  print max_step_mv
else
  echo threshold search failed
end
.endc
.end
