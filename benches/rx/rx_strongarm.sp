* rx StrongARM: decision time and slicer output timing
* A 10 Gohm shunt on every node gives the floating hold nodes a DC path, so the
* operating point converges at every corner.
.option rshunt=1e10

vsupply vdd 0 {vdd}

* phases: pulse sources into inverters sized like the phase buffer's output
* stage; phase k rises at (k+1.5) UI
.param ui=62.5p edge=15p
vsource1 source1 0 pulse(0 {vdd} {0.5*ui-edge/2} {edge} {edge} {2*ui-edge} {4*ui})
vsource3 source3 0 pulse({vdd} 0 {0.5*ui-edge/2} {edge} {edge} {2*ui-edge} {4*ui})
.subckt bench_inverter a y vdd vss
Np y a vdd vdd pmos_lvt l=21n nfin=12 asej=10.8e-15 adej=10.8e-15 psej=390e-9 pdej=390e-9
Nn y a vss vss nmos_lvt l=21n nfin=9 asej=8.1e-15 adej=8.1e-15 psej=309e-9 pdej=309e-9
.ends
Xphase1 source1 ph1 vdd 0 bench_inverter
Xphase3 source3 ph3 vdd 0 bench_inverter

* integrator outputs: the hold capacitors fed through 5 kohm, at the window-end
* common mode; the difference changes sign in every reset, 1.5 UI before the
* StrongARM fires on the rising edge of ph1
.param amplitude=5m middle=0.18
vplus plus_source 0 pulse({middle-amplitude/2} {middle+amplitude/2} {1*ui} 10p 10p {4*ui-10p} {8*ui})
vminus minus_source 0 pulse({middle+amplitude/2} {middle-amplitude/2} {1*ui} 10p 10p {4*ui-10p} {8*ui})
rplus plus_source inp 5k
rminus minus_source inm 5k
cplus inp 0 5f
cminus inm 0 5f

Xstrongarm inp inm ph3 q vdd 0 rx_strongarm

* retimer sampling input on the output
.subckt bench_sample d vdd vss
Np m vss d vdd pmos_rvt l=21n nfin=1 asej=0.9e-15 adej=0.9e-15 psej=93e-9 pdej=93e-9
Nn m vdd d vss nmos_rvt l=21n nfin=1 asej=0.9e-15 adej=0.9e-15 psej=93e-9 pdej=93e-9
Nip y m vdd vdd pmos_rvt l=21n nfin=2 asej=1.8e-15 adej=1.8e-15 psej=120e-9 pdej=120e-9
Nin y m vss vss nmos_rvt l=21n nfin=1 asej=0.9e-15 adej=0.9e-15 psej=93e-9 pdej=93e-9
Cm m vss 0.3f
Cy y vss 0.15f
.ends
Xload q vdd 0 bench_sample

.control
let half = @vsupply[dc] / 2
let ui = 62.5e-12
foreach amplitude 5m 20m 100m 300m
  alterparam amplitude = $amplitude
  reset
  save ph1 inp inm q xstrongarm.out_a xstrongarm.out_b @n.xstrongarm.ninput_a[vth]
  tran 1p 3.2n
  let split = abs(v(xstrongarm.out_a) - v(xstrongarm.out_b))

  * eight decisions, four of each sign, after the first two periods
  let decision = vector(8)
  let delay = vector(8)
  let k = 0
  while k < 8
    let count = k + 3
    meas tran edge when v(ph1)=$&half rise=$&count
    let limit = edge + 3 * ui
    meas tran decided when split=$&half rise=1 from=$&edge to=$&limit
    meas tran changed when v(q)=$&half cross=1 from=$&edge to=$&limit
    let decision[k] = (decided - edge) / ui
    let delay[k] = (changed - edge) / ui
    let k = k + 1
  end
  let decision_worst = vecmax(decision)
  let delay_first = vecmin(delay)
  let delay_last = vecmax(delay)
  echo "decision_{$amplitude}v_ui = $&decision_worst"
  echo "q_delay_min_{$amplitude}v_ui = $&delay_first"
  echo "q_delay_max_{$amplitude}v_ui = $&delay_last"

  * input headroom: how far the inputs sit below the input pair's cut-off,
  * vdd less its threshold, as the StrongARM fires
  let threshold = abs(@n.xstrongarm.ninput_a[vth])
  meas tran cutoff find threshold at=edge
  meas tran input find v(inp) at=edge
  let headroom = 1000 * (@vsupply[dc] - cutoff - input)
  echo "cutoff_margin_{$amplitude}v_mv = $&headroom"
end

.endc
