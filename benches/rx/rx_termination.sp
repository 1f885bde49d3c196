* rx termination: switch share of the 50 ohm and the load it leaves in short mode
vsupply vdd 0 {vdd}

* the line's far end: 0.4 V through 50 ohm gives the long-mode high level
vline line 0 dc 0.4 ac 1
rline line pad 50
ven enable_source 0 dc {vdd}
renable enable_source en 1k

Xtermination pad en 0 rx_termination

.control
let supply = @vsupply[dc]

* long mode: switch on, resistances from the currents at the high level
op
let current = (v(line) - v(pad)) / 50
let total = v(pad) / current
let switch = v(xtermination.foot) / current
let resistor = total - switch
let share = 100 * switch / resistor
echo "termination_ohm = $&total"
echo "resistor_ohm = $&resistor"
echo "switch_ohm = $&switch"
echo "switch_share_pct = $&share"

* short mode: switch off, capacitance left on the pad at 8 GHz
alter ven dc = 0
ac lin 1 8e9 8e9
let admittance = (v(line) - v(pad)) / 50 / v(pad)
let capacitance_ff = 1e15 * imag(admittance) / (2 * pi * 8e9)
let conductance_us = 1e6 * real(admittance)
echo "off_capacitance_ff = $&capacitance_ff"
echo "off_conductance_us = $&conductance_us"
.endc
