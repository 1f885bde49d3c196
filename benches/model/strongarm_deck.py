"""StrongARM threshold deck: rx_strongarm in groups of four, each found by its own bisection of the input difference."""

UI = 62.5e-12
PERIOD = 4 * UI
PHASE_EDGE = 15e-12
FIRST_DECISION = 6 * UI       # first rising edge of the closing phase, after the supply ramp
HOLD_OHMS = 5e3               # integrator capacitor as the StrongARM sees it once the window has closed
HOLD_CAPACITANCE = 5e-15
# Bisection from -SEARCH to +SEARCH in the difference outm - outp, to a 31 uV bracket. At tt a 4-sigma
# draw (40 mV) on one pair alone moved the threshold by 40.2 mV (input pair), 19.8 mV (PMOS latch),
# 10.3 mV (NMOS latch) and at most 1.2 mV (each other pair), 72 mV if all of them add. With every pair
# at 40 mV and adding, the thresholds read 67 mV at ff and 82 mV at ss.
SEARCH = 0.128
STEPS = 13
# The held inputs settle through HOLD_OHMS with a 25 ps time constant, so a trial would still carry
# 0.7 % of its jump when it is decided. Each new trial is therefore charged through CHARGE_OHMS for
# CHARGE_TIME early in the reset, and the StrongARM decides on HOLD_OHMS again. At tt this read every
# threshold within one step of a search that waits a second period after each of its large jumps.
CHARGE_OHMS = 50
CHARGE_TIME = 30e-12
INSTANCE = "xstrongarm{}"


def instances(groups):
    """Instance names of the StrongARMs of each group, four a group: [[name of slicer k]]."""
    return [[INSTANCE.format(4 * group + k) for k in range(4)] for group in range(groups)]


def deck(common_modes, mismatch=()):
    """Deck body with four StrongARMs at each common mode; the control block prints threshold_j_mv for
    each StrongARM j, slicer j % 4 of group j // 4."""
    count = 4 * len(common_modes)
    if not count:
        raise ValueError("the StrongARM deck needs at least one common mode")
    levels = [common_modes[j // 4] for j in range(count)]
    # KLU and the lane's Newton tolerances: the same thresholds at tt in 15 % less CPU
    lines = [".option rshunt=1e10", ".options klu vntol=1e-3 abstol=1e-9", "vsupply vdd 0 dc {vdd} pwl(0 0 50p {vdd})",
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
    for j in range(count):
        lines += [f"Xclock{j} source clock_bar{j} vdd 0 bench_inverter",
                  f"vplus{j} plus{j} 0 dc {levels[j]:.6g}", f"vminus{j} minus{j} 0 dc {levels[j]:.6g}",
                  f"rplus{j} plus{j} inp{j} {HOLD_OHMS:g}", f"rminus{j} minus{j} inm{j} {HOLD_OHMS:g}",
                  f"cplus{j} inp{j} 0 {HOLD_CAPACITANCE:.3e}", f"cminus{j} inm{j} 0 {HOLD_CAPACITANCE:.3e}",
                  f"X{INSTANCE.format(j)[1:]} inp{j} inm{j} clock_bar{j} q{j} vdd 0 rx_strongarm",
                  f"Xload{j} q{j} vdd 0 bench_sample"]
    stop = FIRST_DECISION + (STEPS + 2) * PERIOD
    lines += [".control", "let half = @vsupply[dc] / 2", f"let period = {PERIOD:.6e}",
              f"let now = {FIRST_DECISION - PERIOD / 2:.6e}", "save " + " ".join(f"q{j}" for j in range(count))]
    lines += list(mismatch)
    lines += ["stop when time > $&now", f"tran 1p {stop:.6e} 0 2p", "delete all"]
    lines += [f"let low{j} = -{SEARCH}" for j in range(count)] + [f"let high{j} = {SEARCH}" for j in range(count)]
    lines += ["let step = 0", f"while step < {STEPS}"]
    for j in range(count):
        lines += [f"  let trial = (low{j} + high{j}) / 2",
                  f"  let up = {levels[j]:.6g} - trial / 2", f"  let down = {levels[j]:.6g} + trial / 2",
                  f"  alter vplus{j} dc = $&up", f"  alter vminus{j} dc = $&down"]
    lines += [f"  alter {side}{j} = {CHARGE_OHMS:g}" for j in range(count) for side in ("rplus", "rminus")]
    lines += [f"  let now = now + {CHARGE_TIME:.3e}", "  stop when time > $&now", "  resume", "  delete all"]
    lines += [f"  alter {side}{j} = {HOLD_OHMS:g}" for j in range(count) for side in ("rplus", "rminus")]
    lines += [f"  let now = now + period - {CHARGE_TIME:.3e}", "  stop when time > $&now", "  resume", "  delete all",
              "  let last = length(time) - 1"]
    for j in range(count):
        lines += [f"  let trial = (low{j} + high{j}) / 2",
                  f"  if v(q{j})[last] > half", f"    let high{j} = trial", "  else", f"    let low{j} = trial", "  end"]
    lines += ["  let step = step + 1", "end"]
    for j in range(count):
        lines += [f"let threshold = 1000 * (low{j} + high{j}) / 2", f'echo "threshold_{j}_mv = $&threshold"']
    lines.append(".endc")
    return "\n".join(lines)
