third integrator loop gain, differential and common mode

.include $ROOT/cells/hulmod_flash.spice

* the summers' top plates float while they sample, which only the shunt gives an operating point
.option rshunt=1e12

* hulmod_ota2 and hulmod_int3_sc with the differential loop broken between them
.subckt int3_loop OTAP OTAN OUTP OUTN INP INN VCMI VCM IBIAS P1 P1B P1D P1DB P2 P2B VDD VSS
Xota SUMN SUMP OTAP OTAN P1 P1B P2 P2B VCM IBIAS VDD VSS hulmod_ota2
Xsc INP INN SUMP SUMN OUTP OUTN VCMI VCM P1 P1B P1D P1DB P2 P2B VSS VDD VDD VSS hulmod_int3_sc

* dc paths the switched network does not have, open above a few hertz
Lsump SUMP VCMI 1e9
Lsumn SUMN VCMI 1e9
Lbottomp xsc.bottomp VCM 1e9
Lbottomn xsc.bottomn VCM 1e9
Loutp OUTP VCM 1e9
Loutn OUTN VCM 1e9
Lcmfb xota.cmfb IBIAS 1e9
.ends int3_loop

* next stage sampling y3: the seven summers
.subckt next_stage OUTP OUTN VCMI VCM VDD HIGH LOW VREFP VREFN INP INN
Xflash INP INN VCM VCM VCM VCM OUTP OUTN HIGH LOW LOW HIGH HIGH VREFP VREFN
+ t0 t1 t2 t3 t4 t5 t6 tb0 tb1 tb2 tb3 tb4 tb5 tb6 VDD 0 hulmod_flash
.ends next_stage

* supply, references, bias and dc phase levels
Vsupply vdd 0 {vdd}
Vcm vcm_src 0 0.6
Rcm vcm_src vcm 10
Vcmi vcmi_src 0 0.2
Rcmi vcmi_src vcmi 10
Vinp inp_src 0 0.6
Rinp inp_src inp 100
Vinn inn_src 0 0.6
Rinn inn_src inn 100
Vhigh_src high_src 0 {vdd}
Rhigh high_src high 50
Rlow low 0 50
Vrefp_src refp_src 0 1.0
Rrefp refp_src vrefp 10
Vrefn_src refn_src 0 0.2
Rrefn refn_src vrefn 10

* open-loop dc gain, outputs held at vcm and zero differential by servos that are open above a few hertz
Ibias_g vdd gib 10u
Xg gn gp gop gon low high high low vcm gib vdd 0 hulmod_ota2
Vgp gp gq dc 0 ac 0.5
Vgn gn vcmi dc 0 ac -0.5
Bservo servo 0 v = v(vcmi) + v(gop) - v(gon)
Lservo servo gq 1e9
Cservo gq 0 1
Bgcmfb gcmfb 0 v = v(gib) + 5*((v(gop) + v(gon))/2 - v(vcm))
Lgcmfb gcmfb xg.cmfb 1e9

* s: integrating and loaded, refresh capacitors precharging
Ibias_s vdd ibias_s 10u
Xs ota_sp ota_sn out_sp out_sn inp inn vcmi vcm ibias_s low high low high high low vdd 0 int3_loop
Xs_next out_sp out_sn vcmi vcm vdd high low vrefp vrefn inp inn next_stage
Vinj_sp ota_sp out_sp dc 0 ac 0
Vinj_sn ota_sn out_sn dc 0 ac 0
Iinj_sp 0 ota_sp dc 0 ac 0
Iinj_sn 0 ota_sn dc 0 ac 0
Icm_sp 0 out_sp dc 0 ac 0
Icm_sn 0 out_sn dc 0 ac 0
Cnull_s xs.xota.cmfb 0 1e-21

* h: real ph1f, summing node isolated, next stage connected, refresh capacitors on the outputs
Ibias_h vdd ibias_h 10u
Xh ota_hp ota_hn out_hp out_hn inp inn vcmi vcm ibias_h high low high low low high vdd 0 int3_loop
Xh_next out_hp out_hn vcmi vcm vdd high low vrefp vrefn inp inn next_stage
Vinj_hp ota_hp out_hp dc 0 ac 0
Vinj_hn ota_hn out_hn dc 0 ac 0
Iinj_hp 0 ota_hp dc 0 ac 0
Iinj_hn 0 ota_hn dc 0 ac 0
Icm_hp 0 out_hp dc 0 ac 0
Icm_hn 0 out_hn dc 0 ac 0
Cnull_h xh.xota.cmfb 0 1e-21

* i: real ph2f, integrating, next stage off
Ibias_i vdd ibias_i 10u
Xi ota_ip ota_in out_ip out_in inp inn vcmi vcm ibias_i low high low high high low vdd 0 int3_loop
Vinj_ip ota_ip out_ip dc 0 ac 0
Vinj_in ota_in out_in dc 0 ac 0
Iinj_ip 0 ota_ip dc 0 ac 0
Iinj_in 0 ota_in dc 0 ac 0
Icm_ip 0 out_ip dc 0 ac 0
Icm_in 0 out_in dc 0 ac 0
Cnull_i xi.xota.cmfb 0 1e-21

.control
set num_threads=1

* differential: tian double injection at the ota outputs
alter vinj_sp ac = 0.5
alter vinj_sn ac = -0.5
alter vinj_hp ac = 0.5
alter vinj_hn ac = -0.5
alter vinj_ip ac = 0.5
alter vinj_in ac = -0.5
ac dec 40 10k 10g
alter vinj_sp ac = 0
alter vinj_sn ac = 0
alter vinj_hp ac = 0
alter vinj_hn ac = 0
alter vinj_ip ac = 0
alter vinj_in ac = 0
alter iinj_sp ac = 0.5
alter iinj_sn ac = -0.5
alter iinj_hp ac = 0.5
alter iinj_hn ac = -0.5
alter iinj_ip ac = 0.5
alter iinj_in ac = -0.5
ac dec 40 10k 10g
alter iinj_sp ac = 0
alter iinj_sn ac = 0
alter iinj_hp ac = 0
alter iinj_hn ac = 0
alter iinj_ip ac = 0
alter iinj_in ac = 0

* common mode: output impedance with the cmfb node free, then held by a large capacitor
alter icm_sp ac = 1
alter icm_sn ac = 1
alter icm_hp ac = 1
alter icm_hn ac = 1
alter icm_ip ac = 1
alter icm_in ac = 1
ac dec 40 10k 10g
alter cnull_s c = 1u
alter cnull_h c = 1u
alter cnull_i c = 1u
ac dec 40 10k 10g

foreach config s h i
  setplot ac1
  let vx1 = v(ota_{$config}p) - v(ota_{$config}n)
  let ix1 = i(vinj_{$config}p) - i(vinj_{$config}n)
  setplot ac2
  let vx2 = v(ota_{$config}p) - v(ota_{$config}n)
  let ix2 = i(vinj_{$config}p) - i(vinj_{$config}n)
  let loop = -1 / (1 - 1 / (2 * (ac1.ix1 * vx2 - ac1.vx1 * ix2) + ac1.vx1 + ix2))
  let gain = mag(loop)
  let phase = 180 / pi * cph(loop)
  let fc = 0
  meas ac fc when gain=1 fall=last
  if fc > 0
    meas ac phase_c find phase at=fc
    let margin = 180 + phase_c
    set pm_dm_{$config} = "$&margin"
  else
    echo "error: no differential crossover in $config"
    set pm_dm_{$config} = -999
  end
  setplot ac3
  let zfree = (v(out_{$config}p) + v(out_{$config}n)) / 2
  setplot ac4
  let zheld = (v(out_{$config}p) + v(out_{$config}n)) / 2
  let loop = zheld / ac3.zfree - 1
  let gain = mag(loop)
  let phase = 180 / pi * cph(loop)
  let fc = 0
  meas ac fc when gain=1 fall=last
  if fc > 0
    meas ac phase_c find phase at=fc
    let margin = 180 + phase_c
    set pm_cm_{$config} = "$&margin"
  else
    echo "error: no common-mode crossover in $config"
    set pm_cm_{$config} = -999
  end
end

setplot ac1
let open_loop = db(v(gop) - v(gon))
meas ac dc_gain_db find open_loop at=10k
let pm_dm_deg = $pm_dm_s
let pm_cm_deg = $pm_cm_s
let pm_phases_deg = $pm_dm_h
foreach margin $pm_dm_i $pm_cm_h $pm_cm_i
  if $margin < pm_phases_deg
    let pm_phases_deg = $margin
  end
end
echo "phase margins, hold and integrate: $pm_dm_h $pm_dm_i $pm_cm_h $pm_cm_i"
echo "dc_gain_db = $&dc_gain_db"
echo "pm_dm_deg = $&pm_dm_deg"
echo "pm_cm_deg = $&pm_cm_deg"
echo "pm_phases_deg = $&pm_phases_deg"
.endc
.end
