* hulmod_int1 loop gain and hulmod_ota1 dc gain

.param kv=1 ki=0

* supplies, bias and references
vdd vdd 0 {vdd}

vcms vcms 0 0.6
rcm vcms vcm 10
vcmis vcmis 0 0.2
rcmi vcmis vcmi 10
vrefns vrefns 0 0.2
rrefn vrefns vrefn 10

* phase levels
vhi hi 0 {vdd}
vlo lo 0 0

* integrator around one hulmod_ota1
* chopper in one state, cmfb held in its precharge phase
* the summing nodes and the cmfb control node get their operating point through inductors that are open at every
* frequency of interest; the control node level is the one the switched-capacitor loop settles to (outputs at vcm)
.subckt loop vdd vss vcm vcmi vrefn hi lo sum sumb next nextb params: dm=1 cm=0 ph=180
ibias vdd ibias 10u
xld2 ib2 ib2 vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xld3 ib3 ib3 vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xo sn sp oa_p oa_n hi lo lo hi hi lo vcm ibias ib2 ib3 vdd vss hulmod_ota1

* differential break at the outputs
vtp op oa_p dc 0 ac {kv*dm}
vtn on oa_n dc 0 ac {kv*dm} 180
itp 0 oa_p dc 0 ac {ki}
itn 0 oa_n dc 0 ac {ki} {ph}

* common-mode break in the sense capacitors, as the norton form of a source in series with the 55 mohm plate resistance
icp oa_p xo.xcsp.1 dc 0 ac {kv*cm/0.055}
icn oa_n xo.xcsn.1 dc 0 ac {kv*cm/0.055}

* integrating capacitors
xcip sp op cap_cmim w=15.2u l=15.2u
xcin sn on cap_cmim w=15.2u l=15.2u

* released bank
xbp tbp bbp cap_cmim w=15.2u l=15.2u
xbn tbn bbn cap_cmim w=15.2u l=15.2u
xr1p tbp sum sp vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xr1n tbn sum sn vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xr2p bbp hi vrefn vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xr2n bbn hi vrefn vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xr3p tbp sumb vcmi vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr3n tbn sumb vcmi vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* seven dac units per side, 37.4 fF each
xd1p tdp bdp cap_cmim w=4.95u l=4.95u
xd2p tdp bdp cap_cmim w=4.95u l=4.95u
xd3p tdp bdp cap_cmim w=4.95u l=4.95u
xd4p tdp bdp cap_cmim w=4.95u l=4.95u
xd5p tdp bdp cap_cmim w=4.95u l=4.95u
xd6p tdp bdp cap_cmim w=4.95u l=4.95u
xd7p tdp bdp cap_cmim w=4.95u l=4.95u
xd1n tdn bdn cap_cmim w=4.95u l=4.95u
xd2n tdn bdn cap_cmim w=4.95u l=4.95u
xd3n tdn bdn cap_cmim w=4.95u l=4.95u
xd4n tdn bdn cap_cmim w=4.95u l=4.95u
xd5n tdn bdn cap_cmim w=4.95u l=4.95u
xd6n tdn bdn cap_cmim w=4.95u l=4.95u
xd7n tdn bdn cap_cmim w=4.95u l=4.95u
xd8p tdp sum sp vss sg13_lv_nmos w=7u l=0.13u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xd8n tdn sum sn vss sg13_lv_nmos w=7u l=0.13u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xd9p bdp hi vrefn vss sg13_lv_nmos w=7u l=0.13u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xd9n bdn hi vrefn vss sg13_lv_nmos w=7u l=0.13u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xd10p tdp sumb vcmi vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd10n tdn sumb vcmi vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwp sp vss cparasitic c=15f
xwn sn vss cparasitic c=15f

* next stage, int2 sampling capacitor and seven summer capacitors per side
xn1p op next np vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2p op nextb np vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn1n on next nn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2n on nextb nn vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs0p vcmi np cap_cmim w=9.6u l=9.6u
xs0n vcmi nn cap_cmim w=9.6u l=9.6u
xs1p vss np cap_cmim w=3.5u l=3.5u
xs2p vss np cap_cmim w=3.5u l=3.5u
xs3p vss np cap_cmim w=3.5u l=3.5u
xs4p vss np cap_cmim w=3.5u l=3.5u
xs5p vss np cap_cmim w=3.5u l=3.5u
xs6p vss np cap_cmim w=3.5u l=3.5u
xs7p vss np cap_cmim w=3.5u l=3.5u
xs1n vss nn cap_cmim w=3.5u l=3.5u
xs2n vss nn cap_cmim w=3.5u l=3.5u
xs3n vss nn cap_cmim w=3.5u l=3.5u
xs4n vss nn cap_cmim w=3.5u l=3.5u
xs5n vss nn cap_cmim w=3.5u l=3.5u
xs6n vss nn cap_cmim w=3.5u l=3.5u
xs7n vss nn cap_cmim w=3.5u l=3.5u

* operating point only
lsp sp vcmi 1e9
lsn sn vcmi 1e9
bsv sv 0 v = v(ibias) + 5*((v(op)+v(on))/2 - v(vcm))
lsv sv xo.vctl 1e9
.nodeset v(xo.tail)=0.7 v(xo.fa)=0.25 v(xo.fb)=0.25 v(xo.ibr)=0.25 v(xo.gna)=0.55 v(xo.gnb)=0.55 v(xo.gsa)=0.75 v(xo.gsb)=0.75 v(op)=0.6 v(on)=0.6 v(xo.vctl)=0.37
.nodeset v(ibias)=0.37 v(xo.vcs)=0.66 v(xo.vbp)=0.65 v(xo.vcp)=0.4 v(xo.pa)=0.9 v(xo.pb)=0.9 v(sp)=0.2 v(sn)=0.2
.ends loop

* specification's configuration, real PH1F (hold) and real PH2F states
xdm1 vdd 0 vcm vcmi vrefn hi lo hi lo hi lo loop dm=1 cm=0 ph=180
xcm1 vdd 0 vcm vcmi vrefn hi lo hi lo hi lo loop dm=0 cm=1 ph=0
xdm2 vdd 0 vcm vcmi vrefn hi lo lo hi hi lo loop dm=1 cm=0 ph=180
xcm2 vdd 0 vcm vcmi vrefn hi lo lo hi hi lo loop dm=0 cm=1 ph=0
xdm3 vdd 0 vcm vcmi vrefn hi lo hi lo lo hi loop dm=1 cm=0 ph=180
xcm3 vdd 0 vcm vcmi vrefn hi lo hi lo lo hi loop dm=0 cm=1 ph=0

* open-loop dc gain, outputs loaded by the next stage
igb vdd gib 10u
xg gn gp gop gon hi lo lo hi hi lo vcm gib gib2 gib3 vdd 0 hulmod_ota1
xgl2 gib2 gib2 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgl3 gib3 gib3 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vgp gp vcmi dc 0 ac 0.5
vgn gn vcmi dc 0 ac -0.5
xgcp gop 0 cap_cmim w=15.2u l=15.2u
xgcn gon 0 cap_cmim w=15.2u l=15.2u
bgsv gsv 0 v = v(gib) + 5*((v(gop)+v(gon))/2 - v(vcm))
lgsv gsv xg.vctl 1e9

.nodeset v(xg.vctl)=0.37 v(xg.fa)=0.25 v(xg.fb)=0.25 v(xg.ibr)=0.25 v(xg.gna)=0.55 v(xg.gnb)=0.55 v(xg.gsa)=0.75 v(xg.gsb)=0.75 v(gop)=0.6 v(gon)=0.6 v(gib)=0.37

.control
set num_threads=1
option klu=0

* voltage injection, then current injection
ac dec 40 100 10g
alterparam kv=0
alterparam ki=1
reset
ac dec 40 100 10g

* loop gain from the two injections, per configuration
let vd = ac1.v(gop) - ac1.v(gon)
let gdb = db(vd)
meas ac gain_100hz find gdb at=100
let dc_gain_db = gain_100hz
let pmv = vector(6)
let k = 0
foreach inst xdm1 xcm1 xdm2 xcm2 xdm3 xcm3
  if k = 0 or k = 2 or k = 4
    let v1 = (ac1.v({$inst}.oa_p) - ac1.v({$inst}.oa_n))/2
    let i1 = -(ac1.i(v.{$inst}.vtp) - ac1.i(v.{$inst}.vtn))/2
    let v2 = (ac2.v({$inst}.oa_p) - ac2.v({$inst}.oa_n))/2
    let i2 = -(ac2.i(v.{$inst}.vtp) - ac2.i(v.{$inst}.vtn))/2
  else
    let v1 = (ac1.v({$inst}.oa_p) + ac1.v({$inst}.oa_n))/2
    let i1 = (ac1.v({$inst}.oa_p) + 1 - ac1.v({$inst}.xo.xcsp.1) + ac1.v({$inst}.oa_n) + 1 - ac1.v({$inst}.xo.xcsn.1))/0.11
    let v2 = (ac2.v({$inst}.oa_p) + ac2.v({$inst}.oa_n))/2
    let i2 = (ac2.v({$inst}.oa_p) - ac2.v({$inst}.xo.xcsp.1) + ac2.v({$inst}.oa_n) - ac2.v({$inst}.xo.xcsn.1))/0.11
  end
  let b = 1/(v1 + 1 - v2*i1/(i2 - 1))
  let t = (b - 1)*(i2 - 1)/((i2 - 1) - b*i2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let fc = -1
  let phc = -999
  meas ac fc when tdb=0 fall=1
  meas ac phc find tph at=fc
  let tdc = tdb[0]
  if fc > 0
    let pmv[k] = 180 + phc
    if pmv[k] > 180
      let pmv[k] = pmv[k] - 360
    end
  else
    let pmv[k] = -999
  end
  let pmk = pmv[k]
  echo "$inst: low-frequency loop gain $&tdc dB, crossover $&fc Hz, margin $&pmk deg"
  let k = k + 1
end

let pm_dm_deg = pmv[0]
let pm_cm_deg = pmv[1]
let pm_phases_deg = min(min(pmv[2], pmv[3]), min(pmv[4], pmv[5]))
echo "dc_gain_db = $&dc_gain_db"
echo "pm_dm_deg = $&pm_dm_deg"
echo "pm_cm_deg = $&pm_cm_deg"
echo "pm_phases_deg = $&pm_phases_deg"

* open-loop gain at the ends of the 0.2 V swing per side, from a dc sweep of the open-loop copy
dc vgp -4m 4m 20u
let vod = v(gop) - v(gon)
let gsw = db(abs(deriv(vod)/deriv(v(gp))))
let xhi = 1
let xlo = 1
meas dc xhi when vod=0.4
meas dc xlo when vod=-0.4
let swing_gain_db = -999
if xhi < 0.5 and xlo < 0.5
  meas dc ghi find gsw at=xhi
  meas dc glo find gsw at=xlo
  let swing_gain_db = min(ghi, glo)
end
echo "swing_gain_db = $&swing_gain_db"
.endc
.end
