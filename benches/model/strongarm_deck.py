"""StrongARM threshold deck: four rx_strongarm, each found by its own bisection of the input difference."""

UI = 62.5e-12
PERIOD = 4 * UI
PHASE_EDGE = 15e-12
FIRST_DECISION = 6 * UI       # first rising edge of the closing phase, after the supply ramp
HOLD_OHMS = 5e3               # integrator capacitor as the StrongARM sees it once the window has closed
HOLD_CAPACITANCE = 5e-15
SEARCH = 0.016                # bisection from -SEARCH to +SEARCH in the difference outm - outp
STEPS = 10
INSTANCE = "xstrongarm{}"


def deck(common_mode, mismatch=()):
    """Deck body; the control block prints threshold_k_mv for each StrongARM k."""
    lines = [".option rshunt=1e10", "vsupply vdd 0 dc {vdd} pwl(0 0 50p {vdd})",
             "* the closing phase, complement first: each StrongARM fires as its clock_bar falls",
             ".subckt bench_inverter a y vdd vss",
             "Np y a vdd vdd pmos_lvt l=21n nfin=12 asej=10.8e-15 adej=10.8e-15 psej=390e-9 pdej=390e-9",
             "Nn y a vss vss nmos_lvt l=21n nfin=9 asej=8.1e-15 adej=8.1e-15 psej=309e-9 pdej=309e-9",
             ".ends",
             ".subckt bench_sample d vdd vss",
             "Np m vss d vdd pmos_rvt l=21n nfin=1 asej=0.9e-15 adej=0.9e-15 psej=93e-9 pdej=93e-9",
             "Nn m vdd d vss nmos_rvt l=21n nfin=1 asej=0.9e-15 adej=0.9e-15 psej=93e-9 pdej=93e-9",
             "Nip y m vdd vdd pmos_rvt l=21n nfin=2 asej=1.8e-15 adej=1.8e-15 psej=120e-9 pdej=120e-9",
             "Nin y m vss vss nmos_rvt l=21n nfin=1 asej=0.9e-15 adej=0.9e-15 psej=93e-9 pdej=93e-9",
             "Cm m vss 0.3f", "Cy y vss 0.15f", ".ends"]
    delay = FIRST_DECISION - PHASE_EDGE / 2
    lines.append(f"vsource source 0 pulse(0 {{vdd}} {delay:.6e} {PHASE_EDGE:.3e} {PHASE_EDGE:.3e} "
                 f"{2 * UI - PHASE_EDGE:.6e} {PERIOD:.6e})")
    for k in range(4):
        lines += [f"Xclock{k} source clock_bar{k} vdd 0 bench_inverter",
                  f"vplus{k} plus{k} 0 dc {common_mode:.6g}", f"vminus{k} minus{k} 0 dc {common_mode:.6g}",
                  f"rplus{k} plus{k} inp{k} {HOLD_OHMS:g}", f"rminus{k} minus{k} inm{k} {HOLD_OHMS:g}",
                  f"cplus{k} inp{k} 0 {HOLD_CAPACITANCE:.3e}", f"cminus{k} inm{k} 0 {HOLD_CAPACITANCE:.3e}",
                  f"X{INSTANCE.format(k)[1:]} inp{k} inm{k} clock_bar{k} q{k} vdd 0 rx_strongarm",
                  f"Xload{k} q{k} vdd 0 bench_sample"]
    stop = FIRST_DECISION + (STEPS + 2) * PERIOD
    lines += [".control", "let half = @vsupply[dc] / 2", f"let period = {PERIOD:.6e}",
              f"let now = {FIRST_DECISION - PERIOD / 2:.6e}", "save q0 q1 q2 q3"]
    lines += list(mismatch)
    lines += ["stop when time > $&now", f"tran 1p {stop:.6e} 0 2p", "delete all"]
    lines += [f"let low{k} = -{SEARCH}" for k in range(4)] + [f"let high{k} = {SEARCH}" for k in range(4)]
    lines += ["let step = 0", f"while step < {STEPS}"]
    for k in range(4):
        lines += [f"  let trial = (low{k} + high{k}) / 2",
                  f"  let up = {common_mode:.6g} - trial / 2", f"  let down = {common_mode:.6g} + trial / 2",
                  f"  alter vplus{k} dc = $&up", f"  alter vminus{k} dc = $&down"]
    lines += ["  let now = now + period", "  stop when time > $&now", "  resume", "  delete all",
              "  let last = length(time) - 1"]
    for k in range(4):
        lines += [f"  let trial = (low{k} + high{k}) / 2",
                  f"  if v(q{k})[last] > half", f"    let high{k} = trial", "  else", f"    let low{k} = trial", "  end"]
    lines += ["  let step = step + 1", "end"]
    for k in range(4):
        lines += [f"let threshold = 1000 * (low{k} + high{k}) / 2", f'echo "threshold_{k}_mv = $&threshold"']
    lines.append(".endc")
    return "\n".join(lines)
