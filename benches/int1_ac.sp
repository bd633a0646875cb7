* hulmod_int1 loop gain between its two leaves, and hulmod_ota1 dc gain
.include $ROOT/cells/hulmod_int2.spice
.include $ROOT/cells/hulmod_flash.spice

.param kv=1 ki=0 swing=0
* the summers' top plates float while they sample, which only the shunt gives an operating point
.option rshunt=1e12

* supplies, bias and references
vdd vdd 0 {vdd}
vcms vcms 0 0.6
rcm vcms vcm 10
vcmis vcmis 0 0.2
rcmi vcmis vcmi 10
vrefns vrefns 0 0.2
rrefn vrefns vrefn 10
vrefps vrefps 0 1.0
rrefp vrefps vrefp 10
vinps vinps 0 0.6
rinp vinps inp 100
vinns vinns 0 0.6
rinn vinns inn 100

* static phase levels
vhis his 0 {vdd}
rhi his hi 50
rlo lo 0 50

* hulmod_ota1 and hulmod_int1_sc with both loops broken between them
* differential loop at the ota outputs (oa to y1), common-mode loop at vctl (cs, sense side, to co, sink side)
* bank 0 and the dac follow p1 and p2, banks 1 to 3 track, the cmfb holds its precharge phase
* the next stage (int2 and the seven summers) samples y1 while nx is high and integrates otherwise
.subckt loop vdd vcm vcmi vrefp vrefn inp inn hi lo p1 p1b p2 p2b nx nxb
ibias vdd ibias 10u
xo sn sp oa_p oa_n co hi lo hi lo ibias ib2 ib3 0 vcmi vdd 0 hulmod_ota1
xsc inp inn sp sn y1p y1n cs vrefn vcmi vcm ibias
+ p1 hi hi hi p1b lo lo lo p1 hi hi hi p2 lo lo lo p2 lo lo lo lo hi hi lo vdd 0 hulmod_int1_sc

vtp y1p oa_p dc 0 ac {kv}
vtn y1n oa_n dc 0 ac {-kv}
itp 0 oa_p dc 0 ac {ki}
itn 0 oa_n dc 0 ac {-ki}
vtc co cs dc 0 ac {kv}
itc 0 cs dc 0 ac {ki}

* dac at mid code on the summing nodes in p2
xdac hi hi hi lo lo lo lo lo lo lo hi hi hi hi p1 p2 p2 hi sp sn vrefp vrefn vcmi vdd 0 hulmod_dac

* next stage
xint2 y1p y1n y2p y2n vcmi vcm ib2 nx nxb nx nxb nxb nx 0 vdd vdd 0 hulmod_int2
xld3 ib3 ib3 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xflash inp inn y1p y1n y2p y2n vcm vcm nx nxb nxb nx hi vrefp vrefn
+ t0 t1 t2 t3 t4 t5 t6 tb0 tb1 tb2 tb3 tb4 tb5 tb6 vdd 0 hulmod_flash

* operating point only: dc paths that the switched network does not have, open at every frequency of interest
* the cmfb level is the one the switched loop settles to, outputs at vcm
lsp sp vcmi 1e9
lsn sn vcmi 1e9
bsv sv 0 v = v(ibias) + 5*((v(y1p)+v(y1n))/2 - v(vcm))
lsv sv co 1e9
l2sp xint2.sump vcmi 1e9
l2sn xint2.sumn vcmi 1e9
l2cm xint2.xota.cmfb ib2 1e9
l2op y2p vcm 1e9
l2on y2n vcm 1e9
.nodeset v(xo.tail)=0.7 v(xo.fa)=0.25 v(xo.fb)=0.25 v(xo.ibr)=0.25 v(xo.gna)=0.55 v(xo.gnb)=0.55
.nodeset v(xo.gsa)=0.75 v(xo.gsb)=0.75 v(y1p)=0.6 v(y1n)=0.6 v(co)=0.37 v(cs)=0.37
.nodeset v(ibias)=0.37 v(xo.vcs)=0.66 v(xo.vbp)=0.65 v(xo.vcp)=0.4 v(xo.pa)=0.9 v(xo.pb)=0.9 v(sp)=0.2 v(sn)=0.2
.ends loop

* specification's configuration, real PH1F (hold) and real PH2F states
xspec vdd vcm vcmi vrefp vrefn inp inn hi lo lo hi hi lo hi lo loop
xhold vdd vcm vcmi vrefp vrefn inp inn hi lo hi lo lo hi hi lo loop
xint vdd vcm vcmi vrefp vrefn inp inn hi lo lo hi hi lo lo hi loop

* open-loop dc gain, outputs held at a differential level {swing} by a servo that is open above a few hertz
igb vdd gib 10u
xg gn gp gop gon gco hi lo hi lo gib gib2 gib3 0 vcmi vdd 0 hulmod_ota1
xgl2 gib2 gib2 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgl3 gib3 gib3 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vgp gp gq dc 0 ac 0.5
vgn gn vcmi dc 0 ac -0.5
bsrv srv 0 v = v(vcmi) + (v(gop) - v(gon) - swing)
lsrv srv gq 1e9
csrv gq 0 1
bgsv gsv 0 v = v(gib) + 5*((v(gop)+v(gon))/2 - v(vcm))
lgsv gsv gco 1e9
.nodeset v(gco)=0.37 v(xg.fa)=0.25 v(xg.fb)=0.25 v(xg.ibr)=0.25 v(xg.gna)=0.55 v(xg.gnb)=0.55
* the outputs start where the servo holds them: without it the operating point at a swing of 0.4 V
* failed at ss, 1.08 V, -40 C on the drawn OTA, and the transient fallback ran for over 30 minutes
.nodeset v(xg.gsa)=0.75 v(xg.gsb)=0.75 v(gop)={0.6+swing/2} v(gon)={0.6-swing/2} v(gib)=0.37

.control
set num_threads=1
option klu=0

* voltage injection, then current injection, both loops at once
ac dec 40 100 10g
alterparam kv=0
alterparam ki=1
reset
ac dec 40 100 10g

let vd = ac1.v(gop) - ac1.v(gon)
let gdb = db(vd)
meas ac gain_100hz find gdb at=100
let dc_gain_db = gain_100hz

* loop gain by tian's double injection, differential half-circuit or common-mode node
let pmv = vector(6)
let k = 0
foreach inst xspec xhold xint
  foreach mode 0 1
    if $mode = 0
      let v1 = (ac1.v({$inst}.oa_p) - ac1.v({$inst}.oa_n))/2
      let i1 = -(ac1.i(v.{$inst}.vtp) - ac1.i(v.{$inst}.vtn))/2
      let v2 = (ac2.v({$inst}.oa_p) - ac2.v({$inst}.oa_n))/2
      let i2 = -(ac2.i(v.{$inst}.vtp) - ac2.i(v.{$inst}.vtn))/2
    else
      let v1 = ac1.v({$inst}.cs)
      let i1 = -ac1.i(v.{$inst}.vtc)
      let v2 = ac2.v({$inst}.cs)
      let i2 = -ac2.i(v.{$inst}.vtc)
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
    echo "$inst loop $mode (0 differential, 1 common mode): low-frequency loop gain $&tdc dB, crossover $&fc Hz, margin $&pmk deg"
    let k = k + 1
  end
end

let pm_dm_deg = pmv[0]
let pm_cm_deg = pmv[1]
let pm_phases_deg = min(min(pmv[2], pmv[3]), min(pmv[4], pmv[5]))
echo "dc_gain_db = $&dc_gain_db"
echo "pm_dm_deg = $&pm_dm_deg"
echo "pm_cm_deg = $&pm_cm_deg"
echo "pm_phases_deg = $&pm_phases_deg"

* open-loop gain at the ends of the 0.2 V swing per side
alterparam ki=0
alterparam swing=0.4
reset
ac lin 1 100 100
let ghi = db(v(gop) - v(gon))
set ghi_text = "$&ghi"
alterparam swing=-0.4
reset
ac lin 1 100 100
let glo = db(v(gop) - v(gon))
set glo_text = "$&glo"
let swing_gain_db = $ghi_text
if $glo_text < swing_gain_db
  let swing_gain_db = $glo_text
end
echo "swing_gain_db = $&swing_gain_db"
.endc
.end
