* Smirel model fixture: the stage's transconductance, output impedance and DAC currents, eight codes
*
* For the model's stage parameters (model/smirel_model.py). At each slope code, from one operating
* point: (1) outputs held at their operating voltages by sources through 1 mOhm, AC 1 V differential
* at the transmitter: the short-circuit transconductance i_diff / (v(inp) - v(inn)) and the input
* admittance; DC currents of the holding sources at DAC codes 0, 31 and at 16 with cal_short high;
* (2) outputs released, inputs at their common mode through 50 ohm, a differential test current
* (+-0.5 A AC) into outp/outn: the output impedance. Figures: node voltages and source currents only.
.include ../spice/smirel.spice

VDD VDD 0 {vdd}
* reference current: 50 uA pushed into iref, off while pd is high (its owner switches it with pd),
* 1 MOhm in parallel
Biref VDD iref I=50u*max(0, min(1, 1 - v(pd)/{vdd}))
Rref VDD iref 1Meg
* clock held low (comparator in reset), through 50 ohm
Vclk clk_src 0 0
Rclk clk_src clk 50
* slope code and DAC code: DC values set by alter in the loop (logic 0 / VDD)
Vs2 slope2 0 0
Vs1 slope1 0 0
Vs0 slope0 0 0
Vd4 dac4 0 {vdd}
Vd3 dac3 0 0
Vd2 dac2 0 0
Vd1 dac1 0 0
Vd0 dac0 0 0
Vcal cal_short 0 0
* transmitter: Thevenin 50 ohm a side, 1.2 V common mode, 1 V differential AC (set to 0 for Z_out)
Vtxp txp 0 dc 1.2 ac 0.5
Vtxn txn 0 dc 1.2 ac 0.5 180
Rtxp txp inp 50
Rtxn txn inn 50
* output holding sources: 1 TOhm (released) or 1 mOhm (held), set by alter
Vhp hp 0 0
Vhn hn 0 0
Rhp hp outp 1e12
Rhn hn outn 1e12
* differential test current into the outputs (AC magnitude set by alter)
Itp 0 outp dc 0 ac 0
Itn 0 outn dc 0 ac 0 180

* eye monitor held in reset (mon_en low), threshold code 0, mon on a node of its own
Vmonen mon_en 0 0
Vthr5 thr5 0 0
Vthr4 thr4 0 0
Vthr3 thr3 0 0
Vthr2 thr2 0 0
Vthr1 thr1 0 0
Vthr0 thr0 0 0
* power-down low (operating); the offset DAC's charge window and boost off
Vpd pd 0 0
Vchg chg 0 0
Vkick kick 0 0
Xdut VDD 0 inp inn iref clk slope2 slope1 slope0 dac4 dac3 dac2 dac1 dac0 cal_short cmp outp outn mon_en thr5 thr4
+ thr3 thr2 thr1 thr0 mon pd chg kick smirel

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let k = 0
while k < 8
  let b2 = floor(k/4)
  let b1 = floor(k/2) - 2*floor(k/4)
  let b0 = k - 2*floor(k/2)
  * released, DAC 16, cal_short low: the operating point
  alter rhp = 1e12
  alter rhn = 1e12
  alter @vtxp[acmag] = 0.5
  alter @vtxn[acmag] = 0.5
  alter @itp[acmag] = 0
  alter @itn[acmag] = 0
  alter vd4 = 1.0
  op
  let vx = v(vdd)
  set vddv = "$&vx"
  setplot const
  let s2 = b2*$vddv
  let s1 = b1*$vddv
  let s0 = b0*$vddv
  alter vs2 = $&s2
  alter vs1 = $&s1
  alter vs0 = $&s0
  alter vd4 = $vddv
  op
  let vx = v(outp)
  set vop = "$&vx"
  let vx = v(outn)
  set von = "$&vx"
  echo "vout_p_c$&k = $vop"
  echo "vout_n_c$&k = $von"
  * held at that operating point
  alter vhp = $vop
  alter vhn = $von
  alter rhp = 1e-3
  alter rhn = 1e-3
  op
  let vx = i(vhp) - i(vhn)
  set i16 = "$&vx"
  alter vcal = $vddv
  op
  let vx = i(vhp) - i(vhn)
  set i16h = "$&vx"
  alter vcal = 0
  alter vd4 = 0
  op
  let vx = i(vhp) - i(vhn)
  set i0 = "$&vx"
  alter vd4 = $vddv
  alter vd3 = $vddv
  alter vd2 = $vddv
  alter vd1 = $vddv
  alter vd0 = $vddv
  op
  let vx = i(vhp) - i(vhn)
  set i31 = "$&vx"
  alter vd3 = 0
  alter vd2 = 0
  alter vd1 = 0
  alter vd0 = 0
  echo "idac16_c$&k = $i16"
  echo "idac16h_c$&k = $i16h"
  echo "idac0_c$&k = $i0"
  echo "idac31_c$&k = $i31"
  ac dec 20 1e6 5e9
  let vin = v(inp) - v(inn)
  let gm_re = real((i(vhp) - i(vhn))/vin)
  let gm_im = imag((i(vhp) - i(vhn))/vin)
  let yin_re = real(i(vtxn)/vin)
  let yin_im = imag(i(vtxn)/vin)
  wrdata model_gm_code$&k gm_re gm_im yin_re yin_im
  * released, inputs at their common mode: output impedance
  alter rhp = 1e12
  alter rhn = 1e12
  alter @vtxp[acmag] = 0
  alter @vtxn[acmag] = 0
  alter @itp[acmag] = 0.5
  alter @itn[acmag] = 0.5
  ac dec 20 1e6 5e9
  let z_re = real(v(outp) - v(outn))
  let z_im = imag(v(outp) - v(outn))
  wrdata model_zout_code$&k z_re z_im
  setplot const
  let k = k + 1
end
echo "model_stage_done = 1"
.endc
.end
