* rx slicer offset trim: step and range referred to the pad
* A 10 Gohm shunt on every node gives the floating hold nodes a DC path, so the
* operating point converges at every corner.
.option rshunt=1e10

vsupply vdd 0 {vdd}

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
Xphase0 source0 ph0 vdd 0 bench_inverter
Xphase1 source1 ph1 vdd 0 bench_inverter
Xphase2 source2 ph2 vdd 0 bench_inverter
Xphase3 source3 ph3 vdd 0 bench_inverter

* pad: long-mode level plus the searched offset, through 25 ohm and the pad
* capacitance; vref from the bench
vbase base 0 dc 0.1
voffset offset base dc 0
rpad offset pad 25
cpad pad 0 150f
vreference reference 0 dc 0.1
rvref reference vref 200
cvref vref 0 1p
vcal cal 0 0

* trim code as static CMOS levels
vtrim0 trim0 0 dc 0
vtrim1 trim1 0 dc 0
vtrim2 trim2 0 dc 0
vtrim3 trim3 0 dc 0
vtrim4 trim4 0 dc 0
vtrim5 trim5 0 dc 0

* one slicer: window 0, decided on the rising edge of ph1
Xbias vref ph0 ph1 ph2 ph3 bias vdd 0 rx_bias
Xintegrator pad vref cal bias ph0 ph1 ph2 ph3 trim0 trim1 trim2 trim3 trim4 trim5
+ outp outm vdd 0 rx_integrator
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
Xload q vdd 0 bench_sample

.control
let supply = @vsupply[dc]
let half = supply / 2
let ui = 62.5e-12
save q

* The offset changes while the run is paused, every 4 UI at 0 UI of the
* cycle, 1.5 UI before window 0 opens; q is read 1.5 UI after it decided.
let settle = 8e-9
let now = settle
stop when time > $&settle
tran 1p 60n
delete all

* trim codes, sign and magnitude; bit 5 clear adds the trim to the pad side
let threshold = vector(11)
let index = 0
foreach code 0 1 -1 15 -15 16 -16 24 -24 31 -31
  let magnitude = abs($code)
  let sign = 0
  if $code < 0
    let sign = supply
  end
  let level = vector(5)
  let rest = magnitude
  let bit = 0
  while bit < 5
    let level[bit] = supply * (rest - 2 * floor(rest / 2))
    let rest = floor(rest / 2)
    let bit = bit + 1
  end
  let bit0 = level[0]
  let bit1 = level[1]
  let bit2 = level[2]
  let bit3 = level[3]
  let bit4 = level[4]
  alter vtrim0 dc = $&bit0
  alter vtrim1 dc = $&bit1
  alter vtrim2 dc = $&bit2
  alter vtrim3 dc = $&bit3
  alter vtrim4 dc = $&bit4
  alter vtrim5 dc = $&sign

  * bisection over +-200 mV, thirteen steps
  let low = -0.2
  let high = 0.2
  let step = 0
  while step < 13
    let trial = (low + high) / 2
    alter voffset dc = $&trial
    let now = now + 4 * ui
    stop when time > $&now
    resume
    delete all
    let last = length(time) - 1
    let decision = v(q)[last]
    if decision > half
      let high = trial
    else
      let low = trial
    end
    let step = step + 1
  end
  let threshold[index] = 1000 * (low + high) / 2
  let index = index + 1
end

* thresholds relative to code 0; one at the 200 mV bound means the code
* cannot be balanced inside it
let offset = threshold[0]
let step_plus = threshold[1] - threshold[0]
let step_minus = threshold[0] - threshold[2]
let carry_plus = threshold[5] - threshold[3]
let carry_minus = threshold[4] - threshold[6]
let code24_plus = threshold[7] - threshold[0]
let code24_minus = threshold[0] - threshold[8]
let code31_plus = threshold[9] - threshold[0]
let code31_minus = threshold[0] - threshold[10]
echo "offset_untrimmed_mv = $&offset"
echo "trim_step_plus_mv = $&step_plus"
echo "trim_step_minus_mv = $&step_minus"
echo "trim_carry_step_plus_mv = $&carry_plus"
echo "trim_carry_step_minus_mv = $&carry_minus"
echo "trim_code24_plus_mv = $&code24_plus"
echo "trim_code24_minus_mv = $&code24_minus"
echo "trim_code31_plus_mv = $&code31_plus"
echo "trim_code31_minus_mv = $&code31_minus"
.endc
