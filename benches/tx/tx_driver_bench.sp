* Transmit driver bench: output resistance and pad levels at the long and short swing codes
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* data held high and low through the source resistance of a mux4 output
Rhigh high vbench 1k
Rlow low 0 1k

* output resistance, each code pulling up and pulling down into a forced pad
Vforce_up force_up 0 0.15
Vforce_down force_down 0 0
Xup8 high low low low low high pad_up8 vdd 0 tx_driver
Vup8 force_up pad_up8 0
Xdown8 low high low low low high pad_down8 vdd 0 tx_driver
Vdown8 force_down pad_down8 0
Xup9 high low high low low high pad_up9 vdd 0 tx_driver
Vup9 force_up pad_up9 0
Xdown9 low high high low low high pad_down9 vdd 0 tx_driver
Vdown9 force_down pad_down9 0
Xup10 high low low high low high pad_up10 vdd 0 tx_driver
Vup10 force_up pad_up10 0
Xdown10 low high low high low high pad_down10 vdd 0 tx_driver
Vdown10 force_down pad_down10 0
Xup11 high low high high low high pad_up11 vdd 0 tx_driver
Vup11 force_up pad_up11 0
Xdown11 low high high high low high pad_down11 vdd 0 tx_driver
Vdown11 force_down pad_down11 0
Xup12 high low low low high high pad_up12 vdd 0 tx_driver
Vup12 force_up pad_up12 0
Xdown12 low high low low high high pad_down12 vdd 0 tx_driver
Vdown12 force_down pad_down12 0
Xup13 high low high low high high pad_up13 vdd 0 tx_driver
Vup13 force_up pad_up13 0
Xdown13 low high high low high high pad_down13 vdd 0 tx_driver
Vdown13 force_down pad_down13 0
Xup14 high low low high high high pad_up14 vdd 0 tx_driver
Vup14 force_up pad_up14 0
Xdown14 low high low high high high pad_down14 vdd 0 tx_driver
Vdown14 force_down pad_down14 0
Xup15 high low high high high high pad_up15 vdd 0 tx_driver
Vup15 force_up pad_up15 0
Xdown15 low high high high high high pad_down15 vdd 0 tx_driver
Vdown15 force_down pad_down15 0

* pad levels: far end terminated (50 ohm) or open (0.4 pF of line and pads)
Vcode_long0 code_long0_src 0 0
Vcode_long1 code_long1_src 0 0
Vcode_long2 code_long2_src 0 0
Vcode_long3 code_long3_src 0 0
Rcode_long0 code_long0_src code_long0 1k
Rcode_long1 code_long1_src code_long1 1k
Rcode_long2 code_long2_src code_long2 1k
Rcode_long3 code_long3_src code_long3 1k
Xterm_long high low code_long0 code_long1 code_long2 code_long3 pad_term_long vdd 0 tx_driver
Rterm_long pad_term_long 0 50
Cterm_long pad_term_long 0 150f
Xterm_long_low low high code_long0 code_long1 code_long2 code_long3 pad_term_long_low vdd 0 tx_driver
Rterm_long_low pad_term_long_low 0 50
Xopen_long bit bit_b code_long0 code_long1 code_long2 code_long3 pad_open_long vdd 0 tx_driver
Copen_long pad_open_long 0 0.4p
Vcode_short0 code_short0_src 0 0
Vcode_short1 code_short1_src 0 0
Vcode_short2 code_short2_src 0 0
Vcode_short3 code_short3_src 0 0
Rcode_short0 code_short0_src code_short0 1k
Rcode_short1 code_short1_src code_short1 1k
Rcode_short2 code_short2_src code_short2 1k
Rcode_short3 code_short3_src code_short3 1k
Xterm_short high low code_short0 code_short1 code_short2 code_short3 pad_term_short vdd 0 tx_driver
Rterm_short pad_term_short 0 50
Cterm_short pad_term_short 0 150f
Xterm_short_low low high code_short0 code_short1 code_short2 code_short3 pad_term_short_low vdd 0 tx_driver
Rterm_short_low pad_term_short_low 0 50
Xopen_short bit bit_b code_short0 code_short1 code_short2 code_short3 pad_open_short vdd 0 tx_driver
Copen_short pad_open_short 0 0.4p

* bit pattern for the open pad: a lone one, then eight ones
Vbit bit_src 0 pwl(0 0 500p 0 515p {vdd} 562.5p {vdd} 577.5p 0 750p 0 765p {vdd} 1250p {vdd} 1265p 0)
Vbit_b bit_b_src 0 pwl(0 {vdd} 500p {vdd} 515p 0 562.5p 0 577.5p {vdd} 750p {vdd} 765p 0 1250p 0 1265p {vdd})
Rbit bit_src bit 1k
Rbit_b bit_b_src bit_b 1k

.control
* pull-up and pull-down resistance of codes 8 to 15 between two pad voltages
dc Vforce_up 0.15 0.25 0.1
foreach code 8 9 10 11 12 13 14 15
  let up$code = 0.1 / (i(vup$code)[1] - i(vup$code)[0])
end
dc Vforce_down 0 0.1 0.1
let long_code = 0
let long_error = 1e9
foreach code 8 9 10 11 12 13 14 15
  let up = dc1.up$code
  let down = 0.1 / (i(vdown$code)[1] - i(vdown$code)[0])
  echo "rout_up_ohm_code$code = $&up"
  echo "rout_down_ohm_code$code = $&down"
  let error = abs(up - 50)
  if abs(down - 50) > error
    let error = abs(down - 50)
  end
  if error < long_error
    let long_error = error
    let long_code = $code
    let long_up = up
    let long_down = down
  end
end

* the long code holds 50 ohm best; the short code three below it gives about 70 ohm
let short_code = long_code - 3
echo "long_code = $&long_code"
echo "short_code = $&short_code"
echo "rout_up_ohm = $&long_up"
echo "rout_down_ohm = $&long_down"
let bit0 = long_code - 2 * floor(long_code / 2)
let bit1 = floor(long_code / 2) - 2 * floor(long_code / 4)
let bit2 = floor(long_code / 4) - 2 * floor(long_code / 8)
let bit3 = floor(long_code / 8)
let short0 = short_code - 2 * floor(short_code / 2)
let short1 = floor(short_code / 2) - 2 * floor(short_code / 4)
let short2 = floor(short_code / 4) - 2 * floor(short_code / 8)
let short3 = floor(short_code / 8)
let supply = v(vdd)
foreach index 0 1 2 3
  let level = bit$index * supply[0]
  alter vcode_long$index = $&level
  let level = short$index * supply[0]
  alter vcode_short$index = $&level
end

* levels into the terminated far end
op
let long_high = v(pad_term_long) * 1000
let long_low = v(pad_term_long_low) * 1000
let short_high = v(pad_term_short) * 1000
let short_low = v(pad_term_short_low) * 1000
echo "terminated_long_high_mv = $&long_high"
echo "terminated_long_low_mv = $&long_low"
echo "terminated_short_high_mv = $&short_high"
echo "terminated_short_low_mv = $&short_low"

* levels into the open far end, after a lone one and after eight ones
tran 0.5p 1.4n 0 1p
meas tran open_long_lone max v(pad_open_long) from=500p to=700p
meas tran open_long_run max v(pad_open_long) from=1100p to=1350p
meas tran open_short_lone max v(pad_open_short) from=500p to=700p
meas tran open_short_run max v(pad_open_short) from=1100p to=1350p
let value = open_long_lone * 1000
echo "open_long_lone_mv = $&value"
let value = open_long_run * 1000
echo "open_long_run_mv = $&value"
let value = open_short_lone * 1000
echo "open_short_lone_mv = $&value"
let value = open_short_run * 1000
echo "open_short_run_mv = $&value"
.endc
