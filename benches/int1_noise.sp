* hulmod_int1 noise in the integrating phase, OTA1 chopper held in one state

.param meter_bank=0 meter_dac=0 meter_plate=0

* supply, bias and references
vdd vdd 0 {vdd}
ibias vdd ibias 10u
xld2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xld3 ib3 ib3 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vcms vcms 0 0.6
rcm vcms vcm 10
vcmis vcmis 0 0.2
rcmi vcmis vcmi 10
vrefns vrefns 0 0.2
rrefn vrefns vrefn 10
vrefps vrefps 0 1.0
rrefp vrefps vrefp 10

* input at the common mode behind 100 ohm per side
vips vips 0 dc 0.6 ac 1
rip vips inp 100
vins vins 0 0.6
rin vins inn 100

* static phase levels behind 50 ohm
vhis his 0 {vdd}
rhi his hi 50
vlos los 0 0
rlo los lo 50

* integrating phase: bank 0 released with the dac at code 4, banks 1 to 3 tracking, cmfb in precharge
xota sumn sump outp outn vctl hi lo hi lo ibias ib2 ib3 0 vcmi vdd 0 hulmod_ota1
xsc inp inn sump sumn outp outn vctl vrefn vcmi vcm ibias
+ lo hi hi hi hi lo lo lo
+ lo hi hi hi
+ hi lo lo lo
+ hi lo lo lo
+ lo hi hi lo vdd 0 hulmod_int1_sc
xdac hi hi hi hi lo lo lo lo lo lo lo hi hi hi lo hi hi hi sump sumn vrefp vrefn vcmi vdd 0 hulmod_dac

* y1 wire and seven summer capacitors per side, their plates on the ladder taps in this phase
xwp outp 0 cparasitic c=10f
xwn outn 0 cparasitic c=10f
xs1p outp 0 cap_cmim w=3.5u l=3.5u
xs2p outp 0 cap_cmim w=3.5u l=3.5u
xs3p outp 0 cap_cmim w=3.5u l=3.5u
xs4p outp 0 cap_cmim w=3.5u l=3.5u
xs5p outp 0 cap_cmim w=3.5u l=3.5u
xs6p outp 0 cap_cmim w=3.5u l=3.5u
xs7p outp 0 cap_cmim w=3.5u l=3.5u
xs1n outn 0 cap_cmim w=3.5u l=3.5u
xs2n outn 0 cap_cmim w=3.5u l=3.5u
xs3n outn 0 cap_cmim w=3.5u l=3.5u
xs4n outn 0 cap_cmim w=3.5u l=3.5u
xs5n outn 0 cap_cmim w=3.5u l=3.5u
xs6n outn 0 cap_cmim w=3.5u l=3.5u
xs7n outn 0 cap_cmim w=3.5u l=3.5u

* operating point only
* the summing nodes and the cmfb control node get their level through inductors that are open at every
* analysis frequency; the control node level is the one the switched-capacitor loop settles to
lsp sump vcmi 1e9
lsn sumn vcmi 1e9
bsv sv 0 v = v(ibias) + 5*((v(outp) + v(outn))/2 - v(vcm))
lsv sv vctl 1e9
btemp temp 0 v = temper
.nodeset v(vctl)=0.37 v(ibias)=0.37 v(outp)=0.6 v(outn)=0.6 v(sump)=0.2 v(sumn)=0.2

* capacitance meter: a second network and dac whose p summing node is driven, with bank 0 and the dac
* switched onto it by meter_bank and meter_dac, and every other plate held by its own switches
* with meter_plate the drive moves to the bottom-plate reference, so the summing-node current is that of
* the bank's plate capacitance alone, the one that carries the input charge
vmsp msump 0 dc 0.2 ac {1 - meter_plate}
vmrn mrn 0 dc 0.2 ac {meter_plate}
vmsn msumn 0 0.2
vmo mo 0 0.6
vmr mr 0 0.2
vmrp mrp 0 1.0
vmc mc 0 0.35
vmhi mhi 0 {vdd}
vmlo mlo 0 0
vmrel mrel 0 {meter_bank*vdd}
vmtop mtop 0 {(1 - meter_bank)*vdd}
vmp2 mp2 0 {meter_dac*vdd}
vmp1 mp1 0 {(1 - meter_dac)*vdd}
xmsc mo mo msump msumn mo mo mc mrn mr mo mc
+ mtop mhi mhi mhi mrel mlo mlo mlo
+ mtop mhi mhi mhi
+ mrel mlo mlo mlo
+ mrel mlo mlo mlo
+ mlo mhi mhi mlo vdd 0 hulmod_int1_sc
xmdac mhi mhi mhi mhi mlo mlo mlo mlo mlo mlo mlo mhi mhi mhi mp1 mp2 mhi mhi msump msumn mrp mr mr vdd 0 hulmod_dac

.control
set num_threads=1
option klu=0
set filetype=ascii

* corner temperature, and the operating point checked before anything is written
op
let temp_c = v(temp)
let out_cm = (v(outp) + v(outn))/2
let sum_cm = (v(sump) + v(sumn))/2
let op_good = 1
if abs(out_cm - 0.6) > 0.05 or abs(sum_cm - 0.2) > 0.01
  let op_good = 0
  echo "operating point not found: output common mode $&out_cm V, summing nodes $&sum_cm V"
end

* switched capacitance on the p summing node, from the meter's current at 1 MHz
ac lin 1 1meg 1meg
alterparam meter_bank=1
reset
ac lin 1 1meg 1meg
alterparam meter_dac=1
reset
ac lin 1 1meg 1meg
alterparam meter_dac=0
alterparam meter_plate=1
reset
ac lin 1 1meg 1meg
let c_none = imag(-ac1.i(vmsp))/(2*pi*1e6)
let c_bank = imag(-ac2.i(vmsp))/(2*pi*1e6)
let c_all = imag(-ac3.i(vmsp))/(2*pi*1e6)
let c_plate = imag(ac4.i(vmsp))/(2*pi*1e6)
let temp_c = op1.temp_c
if op1.op_good = 0
  echo "no noise figures without an operating point" > int1_noise.txt
  quit 1
end
echo "bank_f $&c_bank $&c_none" > int1_noise.txt
echo "dac_f $&c_all $&c_bank" >> int1_noise.txt
echo "plate_f $&c_plate" >> int1_noise.txt
echo "temperature_c $&temp_c" >> int1_noise.txt

* noise across the released bank, in the signal band and then far above the loop bandwidth
* the bank's own release switch filters what it samples, so its top plates are the output
noise v(xsc.t0p,xsc.t0n) vips dec 20 1k 300k 1
write int1_noise_band.raw
noise v(xsc.t0p,xsc.t0n) vips dec 20 1k 10g 1
write int1_noise_wide.raw
.endc
.end
