* rx integrator: window-end transfer, common mode and pair saturation
* A 10 Gohm shunt on every node gives the floating hold nodes a DC path, so the
* operating point of the input-load analysis converges at every corner; it leaks
* under 1 uV a window.
.option rshunt=1e10

.include spice/rx_slicers.sp

* supplies ramp up from 0 V in the transient, as in the lane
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

* pad: the mode's level, then from 3 ns one held step a cycle (-150 to +150 mV,
* then -200 and +200 mV, the short mode's full swing), each changed 0.25 UI
* after window 0 closes, then 32 bits of PRBS7 at 0.1 V (long) or 0.2 V (short)
* from 114.5 UI, all through the terminated line's 25 ohm and the pad capacitance
vbase base 0 dc 0.1 ac 1
vstep step base pwl(0.00p 0 3161.88p 0 3181.88p -0.15 3411.88p -0.15 3431.88p -0.1 3661.88p -0.1
+ 3681.88p -0.05 3911.88p -0.05 3931.88p -0.02 4161.88p -0.02 4181.88p -0.01
+ 4411.88p -0.01 4431.88p -0.005 4661.88p -0.005 4681.88p 0 4911.88p 0 4931.88p 0.005
+ 5161.88p 0.005 5181.88p 0.01 5411.88p 0.01 5431.88p 0.02 5661.88p 0.02 5681.88p 0.05
+ 5911.88p 0.05 5931.88p 0.1 6161.88p 0.1 6181.88p 0.15 6411.88p 0.15 6431.88p -0.2
+ 6661.88p -0.2 6681.88p 0.2 6911.88p 0.2 6931.88p 0)
vprbs prbs 0 pwl(0.00p 0 7146.25p 0 7166.25p -1 7521.25p -1 7541.25p 1 7583.75p 1 7603.75p -1
+ 7896.25p -1 7916.25p 1 8021.25p 1 8041.25p -1 8271.25p -1 8291.25p 1 8333.75p 1
+ 8353.75p -1 8396.25p -1 8416.25p 1 8458.75p 1 8478.75p -1 8646.25p -1 8666.25p 1
+ 8896.25p 1 8916.25p -1 9021.25p -1 9041.25p 1 9083.75p 1 9103.75p -1)
edata line step prbs 0 0.1
rpad line pad 25
cpad pad 0 150f
vreference reference 0 dc 0.1
rvref reference vref 200
cvref vref 0 1p
vcal cal 0 0

Xslicers pad vref cal rst ph0 ph1 ph2 ph3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ q0 q1 q2 q3 vdd 0 rx_slicers

* retimer sampling inputs on the slicer outputs
.subckt bench_sample d vdd vss
Np m vss d vdd pmos_rvt l=21n nfin=1 asej=0.9e-15 adej=0.9e-15 psej=93e-9 pdej=93e-9
Nn m vdd d vss nmos_rvt l=21n nfin=1 asej=0.9e-15 adej=0.9e-15 psej=93e-9 pdej=93e-9
Nip y m vdd vdd pmos_rvt l=21n nfin=2 asej=1.8e-15 adej=1.8e-15 psej=120e-9 pdej=120e-9
Nin y m vss vss nmos_rvt l=21n nfin=1 asej=0.9e-15 adej=0.9e-15 psej=93e-9 pdej=93e-9
Cm m vss 0.3f
Cy y vss 0.15f
.ends
Xload0 q0 bench 0 bench_sample
Xload1 q1 bench 0 bench_sample
Xload2 q2 bench 0 bench_sample
Xload3 q3 bench 0 bench_sample

.control
let half = @vsupply[dc] / 2
let ui = 62.5e-12
let first = 48 * ui
let data = 114.5 * ui
compose bits values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0
save ph0 ph1 ph2 ph3 q0 q1 q2 q3 step line pad i(vsupply) xslicers.outp0 xslicers.outm0
+ xslicers.outp1 xslicers.outm1 xslicers.outp2 xslicers.outm2 xslicers.outp3 xslicers.outm3
+ xslicers.xintegrator0.gate_a
+ xslicers.xintegrator0.common xslicers.drain_a0 xslicers.drain_b0
+ @n.xslicers.xintegrator0.ninput_a[vdssat] @n.xslicers.xintegrator0.ninput_b[vdssat]
+ vdd @n.xslicers.xintegrator0.ntail[vdssat]

* long mode: pad and vref about 0.1 V, data at 0.1 V; short mode: about 0.2 V
let mode_index = 0
foreach mode long short
  let level = 0.1 + 0.1 * mode_index
  alter vbase dc = $&level
  alter vreference dc = $&level
  alter edata gain = $&level
  tran 1p 9.45n 0 3p

  * bias settling from power-up: the first window end after which window 0's
  * common mode stays within 10 mV of its value just before the steps
  let window_cm = 0 * vector(12)
  let window_time = 0 * vector(12)
  let k = 0
  while k < 12
    let count = k + 1
    meas tran window_end when v(ph3)=$&half fall=$&count
    meas tran plus find v(xslicers.outp0) at=window_end
    meas tran minus find v(xslicers.outm0) at=window_end
    let window_cm[k] = (plus + minus) / 2
    let window_time[k] = window_end
    let k = k + 1
  end
  let settled = window_time[0]
  let k = 0
  while k < 11
    if abs(window_cm[k] - window_cm[11]) > 0.01
      let settled = window_time[k + 1]
    end
    let k = k + 1
  end
  let settle_ns = settled * 1e9
  echo "bias_settle_{$mode}_ns = $&settle_ns"

  * pair headroom: source-drain voltage above saturation, both devices
  let common = v(xslicers.xintegrator0.common)
  let margin_a = common - v(xslicers.drain_a0) - @n.xslicers.xintegrator0.ninput_a[vdssat]
  let margin_b = common - v(xslicers.drain_b0) - @n.xslicers.xintegrator0.ninput_b[vdssat]

  * tail headroom above saturation
  let margin_tail = v(vdd) - common - @n.xslicers.xintegrator0.ntail[vdssat]
  let difference = 0 * vector(15)
  let middle = 0 * vector(15)
  let margin = 0 * vector(15)
  let tail_room = 0 * vector(15)

  * window 0 of the cycle after each step change
  let n = 0
  while n < 15
    let begin = first + (n + 1) * 4 * ui + ui
    let finish = begin + 2 * ui
    meas tran window_end when v(ph3)=$&half fall=1 from=$&begin to=$&finish
    meas tran plus find v(xslicers.outp0) at=window_end
    meas tran minus find v(xslicers.outm0) at=window_end
    let window_start = window_end - ui
    meas tran worst_a min margin_a from=$&window_start to=$&window_end
    meas tran worst_b min margin_b from=$&window_start to=$&window_end
    meas tran worst_tail min margin_tail from=$&window_start to=$&window_end
    let difference[n] = minus - plus
    let middle[n] = (plus + minus) / 2
    let margin[n] = min(worst_a, worst_b)
    let tail_room[n] = worst_tail
    let n = n + 1
  end

  * gain and margins over the steps up to +-10 mV, common mode at 0 mV, and
  * the worst pair margin of the +-150 mV sweep
  let gain = (difference[8] - difference[4]) / 0.02
  let cm_mv = middle[6] * 1000
  let small_mv = 1000 * vecmin(margin[4,8])
  let sweep_mv = 1000 * vecmin(margin[0,12])
  let tail_mv = 1000 * vecmin(tail_room[4,8])
  echo "gain_{$mode}_v_per_v = $&gain"
  echo "cm_end_{$mode}_mv = $&cm_mv"
  echo "saturation_margin_{$mode}_mv = $&small_mv"
  echo "saturation_margin_sweep_{$mode}_mv = $&sweep_mv"
  echo "tail_margin_{$mode}_mv = $&tail_mv"
  let n = 0
  foreach point minus150 minus100 minus50 minus20 minus10 minus5 zero plus5 plus10 plus20 plus50 plus100 plus150
    let out_mv = 1000 * difference[n]
    echo "transfer_{$mode}_{$point}_mv = $&out_mv"
    let n = n + 1
  end
  if mode_index = 1
    let out_mv = 1000 * difference[13]
    echo "transfer_short_minus200_mv = $&out_mv"
    let out_mv = 1000 * difference[14]
    echo "transfer_short_plus200_mv = $&out_mv"
    let full_mv = 1000 * vecmin(margin[13,14])
    echo "saturation_margin_full_swing_short_mv = $&full_mv"
  end

  * half eyes of the data bits: bit j is integrated by slicer (j + 1) mod 4,
  * whose window ends at 115.5 + j UI; the smallest difference of the ones
  * and of the zeros, negative for a wrong sign
  let one_eye = 1
  let zero_eye = 1
  let j = 0
  while j < 32
    let k = j + 1 - 4 * floor((j + 1) / 4)
    let at = data + (j + 1) * ui + 5e-12
    meas tran plus find v(xslicers.outp$&k) at=$&at
    meas tran minus find v(xslicers.outm$&k) at=$&at
    if bits[j] > 0.5
      let one_eye = min(one_eye, minus - plus)
    else
      let zero_eye = min(zero_eye, plus - minus)
    end
    let j = j + 1
  end
  let one_mv = 1000 * one_eye
  let zero_mv = 1000 * zero_eye
  let balance = 100 * one_eye / zero_eye
  echo "half_eye_one_{$mode}_mv = $&one_mv"
  echo "half_eye_zero_{$mode}_mv = $&zero_mv"
  echo "eye_balance_{$mode}_pct = $&balance"

  * energy of the slicers while the 32 data bits arrive, 16 Gb/s
  let data_end = data + 32 * ui
  meas tran supply_current avg i(vsupply) from=$&data to=$&data_end
  let energy = -1e12 * supply_current * @vsupply[dc] / 16e9
  echo "energy_{$mode}_pj_per_bit = $&energy"

  * slicer output timing: each change of q_k after the rising edge of phase
  * k+1 that decided it, over the data bits
  let earliest = 4
  let latest = 0
  let changes = 0
  foreach k 0 1 2 3
    let next = $k + 1 - 4 * floor(($k + 1) / 4)
    let after_edge = data
    let e = 0
    while e < 8
      meas tran edge when v(ph$&next)=$&half rise=1 from=$&after_edge
      let limit = edge + 1.2 * ui
      meas tran before find v(q$k) at=edge
      meas tran after find v(q$k) at=limit
      if (before - half) * (after - half) < 0
        meas tran changed when v(q$k)=$&half cross=1 from=$&edge to=$&limit
        let delay = (changed - edge) / ui
        let earliest = min(earliest, delay)
        let latest = max(latest, delay)
        let changes = changes + 1
      end
      let after_edge = edge + ui
      let e = e + 1
    end
  end
  if changes < 1
    echo "Error: no slicer output changed during the data bits"
  end
  echo "q_changes_{$mode} = $&changes"
  echo "q_delay_min_{$mode}_ui = $&earliest"
  echo "q_delay_max_{$mode}_ui = $&latest"
  let mode_index = mode_index + 1
end

* input load of the four slicers at 8 GHz, and the delay of the pad's input
* switch into the pair's gate at 20 GHz, at the t=0 operating point with the
* pad at vref (0.2 V) and at the short mode's high level (0.4 V); each ac run
* starts a new plot, so the first delay is carried over in a variable
ac lin 3 8e9 20e9
let line_ac = v(line)
let pad_ac = v(pad)
let gate_ac = v(xslicers.xintegrator0.gate_a)
let admittance = (line_ac[0] - pad_ac[0]) / 25 / pad_ac[0] - j(2 * pi * 8e9 * 150e-15)
let load_ff = 1e15 * imag(admittance) / (2 * pi * 8e9) / 4
echo "input_load_per_slicer_ff = $&load_ff"
let middle_ps = -1e12 * phase(gate_ac[2] / pad_ac[2]) / (2 * pi * 20e9)
echo "pass_delay_middle_ps = $&middle_ps"
set middle_value = $&middle_ps
alter vbase dc = 0.4
ac lin 1 20e9 20e9
let high_ps = -1e12 * phase(v(xslicers.xintegrator0.gate_a) / v(pad)) / (2 * pi * 20e9)
echo "pass_delay_high_ps = $&high_ps"
let ratio = high_ps / $middle_value
echo "pass_delay_ratio = $&ratio"
.endc
