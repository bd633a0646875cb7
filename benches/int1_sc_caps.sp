first integrator capacitors: each bank against the integrating capacitor, at 10 kHz, where the switches are negligible

.param vdd=1.2 sel=0 aref=1 aout=0

* the summing nodes sit at their operating level and carry the measured current
VSP SUMP 0 DC 0.2
VSN SUMN 0 DC 0.2
VOP OUTP 0 DC 0.6 AC {aout}
VON OUTN 0 DC 0.6 AC {aout}
VRF VREFN 0 DC 0.2 AC {aref}

* references and supplies
VDD VDD 0 DC {vdd}
VSS VSS 0 DC 0
VCI VCMI 0 DC 0.2
VCM VCM 0 DC 0.6
VCT VCTL 0 DC 0.4
VIB IBIAS 0 DC 0.4
VIP INP 0 DC 0.6
VIN INN 0 DC 0.6

* bank sel released into the summing node, the other three tracking
VT0 TRK0 0 DC {sel == 0 ? 0 : vdd}
VT1 TRK1 0 DC {sel == 1 ? 0 : vdd}
VT2 TRK2 0 DC {sel == 2 ? 0 : vdd}
VT3 TRK3 0 DC {sel == 3 ? 0 : vdd}
VB0 TRKB0 0 DC {sel == 0 ? vdd : 0}
VB1 TRKB1 0 DC {sel == 1 ? vdd : 0}
VB2 TRKB2 0 DC {sel == 2 ? vdd : 0}
VB3 TRKB3 0 DC {sel == 3 ? vdd : 0}
VP0 TOP0 0 DC {sel == 0 ? 0 : vdd}
VP1 TOP1 0 DC {sel == 1 ? 0 : vdd}
VP2 TOP2 0 DC {sel == 2 ? 0 : vdd}
VP3 TOP3 0 DC {sel == 3 ? 0 : vdd}
VR0 REL0 0 DC {sel == 0 ? vdd : 0}
VR1 REL1 0 DC {sel == 1 ? vdd : 0}
VR2 REL2 0 DC {sel == 2 ? vdd : 0}
VR3 REL3 0 DC {sel == 3 ? vdd : 0}
VL0 RLB0 0 DC {sel == 0 ? vdd : 0}
VL1 RLB1 0 DC {sel == 1 ? vdd : 0}
VL2 RLB2 0 DC {sel == 2 ? vdd : 0}
VL3 RLB3 0 DC {sel == 3 ? vdd : 0}
VS1 P1S 0 DC 0
VS2 P1SB 0 DC {vdd}
VS3 P2S 0 DC 0
VS4 P2SB 0 DC {vdd}

XDUT INP INN SUMP SUMN OUTP OUTN VCTL VREFN VCMI VCM IBIAS TRK0 TRK1 TRK2 TRK3 TRKB0 TRKB1 TRKB2 TRKB3
+ TOP0 TOP1 TOP2 TOP3 REL0 REL1 REL2 REL3 RLB0 RLB1 RLB2 RLB3 P1S P1SB P2S P2SB VDD VSS hulmod_int1_sc

* open plates between two switches need a DC path
.option rshunt=1e12

.control
set num_threads=1

* plots change with every analysis, so results are kept in variables
* A ratio outside 0.5 to 2, or not a number, sets the error to 1000 % so that
* a broken measurement can't pass.
set worst = -1
set least = 10
set most = 0

* integrating capacitors, driven from the outputs
alterparam aref=0
alterparam aout=1
reset
ac lin 1 1e4 1e4
let value = abs(imag(i(vsp))) / 6.283185307e4
set integrating_p = $&value
let value = abs(imag(i(vsn))) / 6.283185307e4
set integrating_n = $&value

* banks, driven from the reference
alterparam aref=1
alterparam aout=0
foreach bank 0 1 2 3
  alterparam sel = $bank
  reset
  ac lin 1 1e4 1e4
  let ratio_p = abs(imag(i(vsp))) / 6.283185307e4 / $integrating_p
  let ratio_n = abs(imag(i(vsn))) / 6.283185307e4 / $integrating_n
  echo "bank $bank ratio P $&ratio_p N $&ratio_n"
  foreach ratio $&ratio_p $&ratio_n
    let error = 1000
    if $ratio > 0.5
      if $ratio < 2
        let error = 100 * abs($ratio - 1)
      end
    end
    if error > $worst
      set worst = $&error
    end
    if $ratio < $least
      set least = $ratio
    end
    if $ratio > $most
      set most = $ratio
    end
  end
end

let spread = 100 * ($most - $least)
let cint = 1e15 * ($integrating_p + $integrating_n) / 2
echo "bank_ratio_error_pct = $worst"
echo "bank_ratio_spread_pct = $&spread"
echo "cint_ff = $&cint"
.endc

.end
