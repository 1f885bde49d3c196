* rx bias start-up: window-end common mode settling after the reset request
* A 10 Gohm shunt on every node gives the floating hold nodes a DC path.
.option rshunt=1e10

.include spice/rx_slicers.sp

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
.param reset_end=0.6n
vrequest request 0 pwl(0 0 50p {vdd} {reset_end} {vdd} {reset_end+20p} 0)
rrequest request rst 1k

* one bit's slicers for each mode: pad and vref at 0.1 V (long) and 0.2 V
* (short), through the terminated line's 25 ohm and the pad capacitance
vlong level_long 0 dc 0.1
rpad_long level_long pad_long 25
cpad_long pad_long 0 150f
rvref_long level_long vref_long 200
cvref_long vref_long 0 1p
vshort level_short 0 dc 0.2
rpad_short level_short pad_short 25
cpad_short pad_short 0 150f
rvref_short level_short vref_short 200
cvref_short vref_short 0 1p

Xlong pad_long vref_long 0 rst ph0 ph1 ph2 ph3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ ql0 ql1 ql2 ql3 vdd 0 rx_slicers
Xshort pad_short vref_short 0 rst ph0 ph1 ph2 ph3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ qs0 qs1 qs2 qs3 vdd 0 rx_slicers

.control
let half = @vsupply[dc] / 2
let ui = 62.5e-12
let released = 0.6e-9
save ph3 xlong.outp0 xlong.outm0 xshort.outp0 xshort.outm0
tran 1p 5n

* window 0 closes as ph3 falls; the settled value is the mean of the last
* four window ends, and the drift is their spread
let count = 19
foreach mode long short
  let window_cm = vector(count)
  let window_time = vector(count)
  let k = 0
  while k < count
    let edge = k + 1
    meas tran window_end when v(ph3)=$&half fall=$&edge
    meas tran plus find v(x{$mode}.outp0) at=window_end
    meas tran minus find v(x{$mode}.outm0) at=window_end
    let window_cm[k] = (plus + minus) / 2
    let window_time[k] = window_end
    let k = k + 1
  end
  let settled = mean(window_cm[count - 4, count - 1])
  let drift = 1000 * (vecmax(window_cm[count - 4, count - 1]) - vecmin(window_cm[count - 4, count - 1]))
  let settle_time = window_time[0]
  let k = 0
  while k < count - 1
    if abs(window_cm[k] - settled) > 0.01
      let settle_time = window_time[k + 1]
    end
    let k = k + 1
  end
  let from_ramp = 1e9 * settle_time
  let from_reset = 1e9 * (settle_time - released)
  let settled_mv = 1000 * settled
  echo "startup_{$mode}_ns = $&from_reset"
  echo "startup_{$mode}_from_ramp_ns = $&from_ramp"
  echo "cm_settled_{$mode}_mv = $&settled_mv"
  echo "cm_drift_{$mode}_mv = $&drift"
end
.endc
