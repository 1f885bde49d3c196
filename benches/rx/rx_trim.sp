* rx slicer offset trim: threshold of every code, referred to the pad
* A 10 Gohm shunt on every node gives the floating hold nodes a DC path.
.option rshunt=1e10

* supplies ramp up from 0 V, as in the lane
vsupply vdd 0 dc {vdd} pwl(0 0 50p {vdd})
vbench bench 0 dc {vdd} pwl(0 0 50p {vdd})

* phases: pulse sources into inverters sized like the phase buffer's output
* stage; phase k rises at (k+1.5) UI
.param ui=62.5p edge=15p
vsource0 source0 0 pulse({vdd} 0 {1.5*ui-edge/2} {edge} {edge} {2*ui-edge} {4*ui})
vsource1 source1 0 pulse(0 {vdd} {0.5*ui-edge/2} {edge} {edge} {2*ui-edge} {4*ui})
vsource2 source2 0 pulse(0 {vdd} {1.5*ui-edge/2} {edge} {edge} {2*ui-edge} {4*ui})
vsource3 source3 0 pulse({vdd} 0 {0.5*ui-edge/2} {edge} {edge} {2*ui-edge} {4*ui})
.subckt bench_inverter a y vdd vss
Np y a vdd vdd pmos_lvt l=21n nfin=12 asej=10.8e-15 adej=10.8e-15 psej=390e-9 pdej=390e-9
Nn y a vss vss nmos_lvt l=21n nfin=9 asej=8.1e-15 adej=8.1e-15 psej=309e-9 pdej=309e-9
.ends
Xphase0 source0 ph0 bench 0 bench_inverter
Xphase1 source1 ph1 bench 0 bench_inverter
Xphase2 source2 ph2 bench 0 bench_inverter
Xphase3 source3 ph3 bench 0 bench_inverter

* reset request from the supply ramp to 0.6 ns, as the lane sends it
vrequest request 0 pwl(0 0 50p {vdd} 0.6n {vdd} 0.62n 0)
rrequest request rst 1k

* pad: long-mode level plus the searched offset, through 25 ohm and the pad
* capacitance; vref from the bench
vbase base 0 dc 0.1
voffset offset base dc 0
rpad offset pad 25
cpad pad 0 150f
vreference reference 0 dc 0.1
rvref reference vref 200
cvref vref 0 1p
vcal cal_source 0 dc 0
rcal cal_source cal 1k

* trim code as static CMOS levels
vtrim0 trim0 0 dc 0
vtrim1 trim1 0 dc 0
vtrim2 trim2 0 dc 0
vtrim3 trim3 0 dc 0
vtrim4 trim4 0 dc 0
vtrim5 trim5 0 dc 0

* one slicer on window 0 with the bias and replica of rx_slicers
Xreplica vref vref 0 bias ph0 ph1 ph2 ph3 replica_a replica_b copy_a copy_b vdd 0 rx_integrator
Xreplica_trim 0 0 0 0 0 0 trim_p_fine trim_n_fine trim_p_coarse trim_n_coarse replica_a replica_b vdd 0 rx_trim
Xbias ph0 ph1 rst copy_a copy_b bias trim_p_fine trim_n_fine trim_p_coarse trim_n_coarse vref vdd 0 rx_bias
Xintegrator pad vref cal bias ph0 ph1 ph2 ph3 drain_a drain_b outp outm vdd 0 rx_integrator
Xtrim trim0 trim1 trim2 trim3 trim4 trim5 trim_p_fine trim_n_fine trim_p_coarse trim_n_coarse drain_a drain_b vdd 0 rx_trim
Xstrongarm outp outm ph3 q vdd 0 rx_strongarm

* retimer sampling input on the output
.subckt bench_sample d vdd vss
Np m vss d vdd pmos_rvt l=21n nfin=1 asej=0.9e-15 adej=0.9e-15 psej=93e-9 pdej=93e-9
Nn m vdd d vss nmos_rvt l=21n nfin=1 asej=0.9e-15 adej=0.9e-15 psej=93e-9 pdej=93e-9
Nip y m vdd vdd pmos_rvt l=21n nfin=2 asej=1.8e-15 adej=1.8e-15 psej=120e-9 pdej=120e-9
Nin y m vss vss nmos_rvt l=21n nfin=1 asej=0.9e-15 adej=0.9e-15 psej=93e-9 pdej=93e-9
Cm m vss 0.3f
Cy y vss 0.15f
.ends
Xload q bench 0 bench_sample

.control
let supply = @vsupply[dc]
let ui = 62.5e-12
save outp outm q

* Each evaluation runs to 20 ps after window 0 closes (2.5 UI of the cycle),
* reads the window-end difference and q, then sets the next offset and code,
* 3 UI before the next window opens. The bias has settled 2 ns after the
* reset request ends, at 44 UI.
let now = 44 * ui + 2.5 * ui + 20e-12
stop when time > $&now
tran 1p 80n
delete all

* Magnitudes searched on each side: both ends, every carry of every bit and
* the steps near the top, where the pair's tanh makes them largest. The pins
* carry the code as it is, the side in trim5 and the magnitude in trim4 to
* trim0, so codes 0 and 32 are the same untrimmed state.
compose magnitudes values 0 1 2 3 4 5 6 7 8 15 16 23 24 27 28 29 30 31
let count = length(magnitudes)
let threshold = 0 * vector(2 * count)
let gain = 0 * vector(2 * count)
let slope = 3
let previous_trial = 0
let previous_difference = 0
let latest = 0
let before = 0
let sign = 0
while sign < 2
  let index = 0
  while index < count
    let magnitude = magnitudes[index]
    let position = sign * count + index
    let estimate = latest
    if index > 1
      let spacing = magnitudes[index - 1] - magnitudes[index - 2]
      let estimate = latest + (latest - before) * (magnitude - magnitudes[index - 1]) / spacing
    end

    * port bits of the code
    let rest = magnitude
    let bit = 0
    while bit < 5
      let level = supply * (rest - 2 * floor(rest / 2))
      alter vtrim$&bit dc = $&level
      let rest = floor(rest / 2)
      let bit = bit + 1
    end
    let level = supply * sign
    alter vtrim5 dc = $&level

    * The first window after a code change carries up to 10 mV of its
    * switching, so it is spent; then secant steps on the window-end
    * difference until one moves less than 0.3 mV, and a second point 2 mV
    * away at both ends of each side for the gain.
    alter voffset dc = $&estimate
    let now = now + 4 * ui
    stop when time > $&now
    resume
    delete all
    let trial = estimate
    let move = 1
    let rounds = 0
    while abs(move) > 3e-4 & rounds < 5
      alter voffset dc = $&trial
      let now = now + 4 * ui
      stop when time > $&now
      resume
      delete all
      let last = length(time) - 1
      let difference = v(outm)[last] - v(outp)[last]
      if rounds > 0 & abs(trial - previous_trial) > 2e-4
        let slope = (difference - previous_difference) / (trial - previous_trial)
      end
      let previous_trial = trial
      let previous_difference = difference
      let move = max(min(difference / slope, 0.03), -0.03)
      let found = trial - move
      let trial = found
      let rounds = rounds + 1
    end
    if abs(move) > 3e-4
      echo "Error: the search did not settle at side $&sign magnitude $&magnitude"
    end
    if index = 0 | index = count - 1
      let other = found + 0.002
      alter voffset dc = $&other
      let now = now + 4 * ui
      stop when time > $&now
      resume
      delete all
      let last = length(time) - 1
      let other_difference = v(outm)[last] - v(outp)[last]
      let slope = (other_difference - difference) / (other - (found + move))
      let found = (found + move) - difference / slope
    end
    if abs(found) > 0.25
      echo "Error: no balance within 250 mV at side $&sign magnitude $&magnitude"
    end
    let threshold[position] = found
    let gain[position] = slope
    let before = latest
    let latest = found
    let index = index + 1
  end
  let latest = threshold[0]
  let before = threshold[0]
  let slope = gain[0]
  let sign = sign + 1
end

* with the inputs tied, the decision at full magnitude on each side; q
* changes after the sampling stop, so the second window shows the first one's
let sided = 0 * vector(2)
alter vcal dc = $&supply
alter voffset dc = 0
let side = 0
while side < 2
  let level = supply
  let bit = 0
  while bit < 5
    alter vtrim$&bit dc = $&level
    let bit = bit + 1
  end
  let level = supply * side
  alter vtrim5 dc = $&level
  let now = now + 4 * ui
  stop when time > $&now
  resume
  delete all
  let now = now + 4 * ui
  stop when time > $&now
  resume
  delete all
  let last = length(time) - 1
  let sided[side] = v(q)[last] / supply
  let side = side + 1
end

* figures: thresholds in mV along the trim's order, from side 1 at magnitude
* 31 through the untrimmed point to side 0 at magnitude 31. Only neighbouring
* magnitudes of one side count as a step, from magnitude 0 up, and every pair
* of one side for a reversal. Codes 0 and 32 are the same state, so their
* difference is no step and goes out on its own as side_change_mv.
let millivolts = 1000 * threshold
let untrimmed = (millivolts[0] + millivolts[count]) / 2
let side_change = millivolts[0] - millivolts[count]
let range_high = millivolts[count - 1] - untrimmed
let range_low = untrimmed - millivolts[2 * count - 1]
let direction = 1
if range_high < 0
  let direction = -1
end
let range = min(direction * range_high, direction * range_low)
let largest = -1
let largest_code = 0
let reversals = 0
let sign = 0
while sign < 2
  let side = 1 - 2 * sign
  let index = 1
  while index < count
    let position = sign * count + index
    let step = side * direction * (millivolts[position] - millivolts[position - 1])
    if step < 0
      let reversals = reversals + 1
    end
    if magnitudes[index] - magnitudes[index - 1] = 1 & abs(step) > largest
      let largest = abs(step)
      let largest_code = 32 * sign + magnitudes[index]
    end
    let index = index + 1
  end
  let sign = sign + 1
end
let gain_untrimmed = (gain[0] + gain[count]) / 2
let gain_trimmed = min(gain[count - 1], gain[2 * count - 1])
let toward_zero = -1
if sided[0] < 0.5
  let toward_zero = 0
end
if sided[1] < 0.5
  let toward_zero = 1
end
if sided[0] < 0.5 & sided[1] < 0.5
  let toward_zero = -1
end
if toward_zero < 0
  echo "Error: both sides at full magnitude gave the same decision with the inputs tied"
end
echo "offset_untrimmed_mv = $&untrimmed"
echo "trim_range_mv = $&range"
echo "trim_range_high_mv = $&range_high"
echo "trim_range_low_mv = $&range_low"
echo "trim_step_max_mv = $&largest"
echo "trim_step_max_code = $&largest_code"
echo "trim_reversals = $&reversals"
echo "side_change_mv = $&side_change"
echo "trim_gain_untrimmed_v_per_v = $&gain_untrimmed"
echo "trim_gain_v_per_v = $&gain_trimmed"
echo "trim_sign_toward_zero = $&toward_zero"
let sign = 0
while sign < 2
  let index = 0
  while index < count
    let code = 32 * sign + magnitudes[index]
    let value = millivolts[sign * count + index]
    echo "threshold $&code $&value"
    let index = index + 1
  end
  let sign = sign + 1
end
.endc
