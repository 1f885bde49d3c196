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
* stage; t=0 sits in UI 2.5 of the 4 UI cycle, so phase k rises at (k+1.5) UI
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

* pad: the mode's level plus held steps of -150 to +150 mV, then 32 bits of
* PRBS7 at +-100 mV, through the terminated line's 25 ohm and the pad capacitance
vbase base 0 dc 0.1 ac 1
vstep step base pwl(0.00p 0 8177.50p 0 8197.50p -0.15 8677.50p -0.15 8697.50p -0.1
+ 9177.50p -0.1 9197.50p -0.05 9677.50p -0.05 9697.50p -0.02 10177.50p -0.02
+ 10197.50p -0.01 10677.50p -0.01 10697.50p -0.005 11177.50p -0.005 11197.50p 0
+ 11677.50p 0 11697.50p 0.005 12177.50p 0.005 12197.50p 0.01 12677.50p 0.01
+ 12697.50p 0.02 13177.50p 0.02 13197.50p 0.05 13677.50p 0.05 13697.50p 0.1 14177.50p 0.1
+ 14197.50p 0.15 14708.75p 0.15 14728.75p -0.1 15083.75p -0.1 15103.75p 0.1 15146.25p 0.1
+ 15166.25p -0.1 15458.75p -0.1 15478.75p 0.1 15583.75p 0.1 15603.75p -0.1 15833.75p -0.1
+ 15853.75p 0.1 15896.25p 0.1 15916.25p -0.1 15958.75p -0.1 15978.75p 0.1 16021.25p 0.1
+ 16041.25p -0.1 16208.75p -0.1 16228.75p 0.1 16458.75p 0.1 16478.75p -0.1 16583.75p -0.1
+ 16603.75p 0.1 16646.25p 0.1 16666.25p -0.1)
rpad step pad 25
cpad pad 0 150f
vreference reference 0 dc 0.1
rvref reference vref 200
cvref vref 0 1p
vcal cal 0 0

Xslicers pad vref cal ph0 ph1 ph2 ph3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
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
let first = 8e-9 + 3 * ui
let data = first + 104 * ui + 0.5 * ui
save ph0 ph1 ph2 ph3 q0 q1 q2 q3 step pad i(vsupply) xslicers.outp0 xslicers.outm0
+ xslicers.xintegrator0.common xslicers.xintegrator0.drain_a xslicers.xintegrator0.drain_b
+ @n.xslicers.xintegrator0.ninput_a[vdssat] @n.xslicers.xintegrator0.ninput_b[vdssat]

* long mode: pad and vref about 0.1 V; short mode: about 0.2 V
let level = 0.1
foreach mode long short
  alter vbase dc = $&level
  alter vreference dc = $&level
  let level = level + 0.1
  tran 1p 16.8n

  * bias settling from power-up: the first window end after which window 0's
  * common mode stays within 10 mV of its value just before the steps
  let window_cm = vector(31)
  let window_time = vector(31)
  let k = 0
  while k < 31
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
  while k < 30
    if abs(window_cm[k] - window_cm[30]) > 0.01
      let settled = window_time[k + 1]
    end
    let k = k + 1
  end
  let settle_ns = settled * 1e9
  echo "bias_settle_{$mode}_ns = $&settle_ns"

  * pair headroom: source-drain voltage above saturation, both devices
  let common = v(xslicers.xintegrator0.common)
  let margin_a = common - v(xslicers.xintegrator0.drain_a) - @n.xslicers.xintegrator0.ninput_a[vdssat]
  let margin_b = common - v(xslicers.xintegrator0.drain_b) - @n.xslicers.xintegrator0.ninput_b[vdssat]
  let difference = vector(13)
  let middle = vector(13)
  let margin = vector(13)

  * window 0 in the second 4 UI after each step
  let n = 0
  while n < 13
    let begin = first + n * 8 * ui + 7 * ui
    let finish = begin + ui
    meas tran window_end when v(ph3)=$&half fall=1 from=$&begin to=$&finish
    meas tran plus find v(xslicers.outp0) at=window_end
    meas tran minus find v(xslicers.outm0) at=window_end
    let window_start = window_end - ui
    meas tran worst_a min margin_a from=$&window_start to=$&window_end
    meas tran worst_b min margin_b from=$&window_start to=$&window_end
    let difference[n] = minus - plus
    let middle[n] = (plus + minus) / 2
    let margin[n] = min(worst_a, worst_b)
    let n = n + 1
  end

  * gain and margin over the steps up to +-10 mV, common mode at 0 mV, and
  * the worst margin of the whole sweep
  let gain = (difference[8] - difference[4]) / 0.02
  let cm_mv = middle[6] * 1000
  let small_mv = 1000 * vecmin(margin[4,8])
  let sweep_mv = 1000 * vecmin(margin)
  echo "gain_{$mode}_v_per_v = $&gain"
  echo "cm_end_{$mode}_mv = $&cm_mv"
  echo "saturation_margin_{$mode}_mv = $&small_mv"
  echo "saturation_margin_sweep_{$mode}_mv = $&sweep_mv"
  let n = 0
  foreach point minus150 minus100 minus50 minus20 minus10 minus5 zero plus5 plus10 plus20 plus50 plus100 plus150
    let out_mv = 1000 * difference[n]
    echo "transfer_{$mode}_{$point}_mv = $&out_mv"
    let n = n + 1
  end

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
end

* input load of the four slicers at 8 GHz, at the t=0 operating point
ac lin 1 8e9 8e9
let admittance = (v(step) - v(pad)) / 25 / v(pad) - j(2 * pi * 8e9 * 150e-15)
let load_ff = 1e15 * imag(admittance) / (2 * pi * 8e9) / 4
echo "input_load_per_slicer_ff = $&load_ff"
.endc

