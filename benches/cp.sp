cp charge pump and lvl_up characterisation
* ==============================================================================
* cp.sp                    charge pump and lvl_up characterisation
* ==============================================================================
* Three static copies hold vp at Vcm+vofs in the idle, UP and DN states. A
* fourth copy runs free on a 30 fF Gm load and is pulsed from the PFD side. A
* fifth copy sits behind refbuf and the PFD, with vp held at Vcm, and is forced
* up and then down while the PFD keeps running. ibcp comes from a bench
* current source in these copies, so the figures are the pump's own ratios. A
* sixth copy, idle at code 15 with the Gm's input on vp, gives the noise at vp
* against the Gm's reference.

.param tpulse = 200p

* ------------------------------------------------------------------------------
* Supplies and shared inputs
* ------------------------------------------------------------------------------
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
vt0 t0 0 dc {vddl}
vt1 t1 0 dc {vddl}
vt2 t2 0 dc {vddl}
vt3 t3 0 dc {vddl}
vt4 t4 0 dc 0

* vp of the static copies, Vcm plus a swept offset
vcm  vmid 0 {vdd/2}
vofs vps vmid dc 0

* ------------------------------------------------------------------------------
* Static copies: idle, UP held, DN held
* ------------------------------------------------------------------------------
vsi_up sui 0 0
vsi_dn sdi 0 0
rsi_up sui upi 50
rsi_dn sdi dni 50
xlvi upi dni uppi upni dnpi dnni vddl vdda 0 lvl_up
ibi vdda ibi 25u
xcpi uppi upni dnpi dnni t0 t1 t2 t3 t4 vpi ibi vdda 0 cp
vmi vps vpi 0

vsu_up suu 0 {vddl}
vsu_dn sdu 0 0
rsu_up suu upu 50
rsu_dn sdu dnu 50
xlvu upu dnu uppu upnu dnpu dnnu vddl vdda 0 lvl_up
ibu vdda ibu 25u
xcpu uppu upnu dnpu dnnu t0 t1 t2 t3 t4 vpu ibu vdda 0 cp
vmu vps vpu 0

vsd_up sud 0 0
vsd_dn sdd 0 {vddl}
rsd_up sud upd 50
rsd_dn sdd dnd 50
xlvd upd dnd uppd upnd dnpd dnnd vddl vdda 0 lvl_up
ibd vdda ibd 25u
xcpd uppd upnd dnpd dnnd t0 t1 t2 t3 t4 vpd ibd vdda 0 cp
vmd vps vpd 0

* ------------------------------------------------------------------------------
* Free copy, pulsed at 100 MHz as at lock
* ------------------------------------------------------------------------------
vdda2 vdda2 0 {vdd}
vddl2 vddl2 0 {vddl}
vpu2 su2 0 dc 0 pulse(0 {vddl} 2n 25p 25p {tpulse-25p} 10n)
vpd2 sd2 0 dc 0 pulse(0 {vddl} 2n 25p 25p {tpulse-25p} 10n)
rpu2 su2 up2 50
rpd2 sd2 dn2 50
xlv2 up2 dn2 upp2 upn2 dnp2 dnn2 vddl2 vdda2 0 lvl_up
ib2 vdda2 ib2 25u
xcp2 upp2 upn2 dnp2 dnn2 t0 t1 t2 t3 t4 vp2 ib2 vdda2 0 cp
cgm vp2 0 30f     $ estimated load, ring Gm gate
iac 0 vp2 dc 0 ac 1

* ------------------------------------------------------------------------------
* Forced copy: up from 2 ns to 22 ns, down from 22 ns to 42 ns
* ------------------------------------------------------------------------------
* div lags ref by 100 ps, so the PFD makes an UP pulse and a reset pulse on DN
* every cycle, and both must be blocked or merged while a side is forced.
vdda3 vdda3 0 {vdd}
vddl3 vddl3 0 {vddl}
vref3 sr3 0 dc 0 pulse(0 {vddl} 4n 100p 100p 4.9n 10n)
vdiv3 sv3 0 dc 0 pulse(0 {vddl} 4.1n 100p 100p 4.9n 10n)
rref3 sr3 ri3 50
rdiv3 sv3 vi3 50
xrb3 ri3 ref3 vddl3 0 refbuf
xdb3 vi3 div3 vddl3 0 refbuf
vfu3 fu3 0 dc 0 pwl(0 0 2n 0 2.1n {vddl} 22n {vddl} 22.1n 0)
vfd3 fd3 0 dc 0 pwl(0 0 22n 0 22.1n {vddl} 42n {vddl} 42.1n 0)
xpfd3 ref3 div3 fu3 fd3 up3 dn3 vddl3 0 pfd
xlv3 up3 dn3 upp3 upn3 dnp3 dnn3 vddl3 vdda3 0 lvl_up
ib3 vdda3 ib3 25u
xcp3 upp3 upn3 dnp3 dnn3 t0 t1 t2 t3 t4 vp3 ib3 vdda3 0 cp
vmf vmid vp3 0

* ------------------------------------------------------------------------------
* Noise copy: idle at code 15, Gm input on vp
* ------------------------------------------------------------------------------
* vdda4 carries the AC unit that .noise needs for its input; no other analysis
* reads this copy. Its references are bench current sources like the other
* copies', because the bias block's start-up stops the DC sweeps at ff.
vdda4 vdda4 0 dc {vdd} ac 1
vddl4 vddl4 0 {vddl}
ib4 vdda4 ibcp4 25u
igm4 vdda4 ibgm4 50u
iring4 vdda4 ibring4 100u
vsu4 su4 0 0
vsd4 sd4 0 0
rsu4 su4 up4 50
rsd4 sd4 dn4 50
xlv4 up4 dn4 upp4 upn4 dnp4 dnn4 vddl4 vdda4 0 lvl_up
xcp4 upp4 upn4 dnp4 dnn4 t0 t1 t2 t3 t4 vp4 ibcp4 vdda4 0 cp
xtune4 vp4 ibgm4 ibring4 sum4 nd4 ngt4 gb4 vdda4 0 ring_tune

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Icp by code, mismatch, Rp and the forced pump
* ------------------------------------------------------------------------------
* Values that must outlive an analysis are kept as variables, because every
* analysis opens its own plot.
op
let vlogic = v(vddl)
let vanalog = v(vdda)
set vlset = "$&vlogic"
set vaset = "$&vanalog"
set rp = -1
set worst_code = 0
set worst_force = 0
set worst_misvcm = 0
set worst_misswing = 0
foreach code 15 0 3 31
  let bit0 = $vlset * ($code - 2 * floor($code / 2))
  let bit1 = $vlset * (floor($code / 2) - 2 * floor($code / 4))
  let bit2 = $vlset * (floor($code / 4) - 2 * floor($code / 8))
  let bit3 = $vlset * (floor($code / 8) - 2 * floor($code / 16))
  let bit4 = $vlset * floor($code / 16)
  alter vt0 dc = $&bit0
  alter vt1 dc = $&bit1
  alter vt2 dc = $&bit2
  alter vt3 dc = $&bit3
  alter vt4 dc = $&bit4

  dc vofs -0.4 0.4 0.4
  let iup = 0
  let idn = 0
  let iup = i(vmi) - i(vmu)
  let idn = i(vmd) - i(vmi)
  if length(iup) < 3 or length(idn) < 3
    echo "ERROR: DC sweep failed at code $code"
    quit 1
  end
  let mis = 200 * abs(iup - idn) / abs(iup + idn)
  let icp = 1e6 * (iup[1] + idn[1]) / 2
  let ideal = 12.5 * ($code + 1)
  if icp < 0.5 * ideal
    echo "ERROR: no pump current at code $code"
    quit 1
  end
  let code_error = 100 * (icp / ideal - 1)
  let misvcm = mis[1]
  let misswing = vecmax(mis)
  echo "icp_ua_code$code = $&icp"
  echo "icp_error_pct_code$code = $&code_error"
  echo "mismatch_pct_vcm_code$code = $&misvcm"
  echo "mismatch_pct_swing_code$code = $&misswing"
  if abs(code_error) > abs($worst_code)
    set worst_code = "$&code_error"
  end
  if misvcm > $worst_misvcm
    set worst_misvcm = "$&misvcm"
  end
  if misswing > $worst_misswing
    set worst_misswing = "$&misswing"
  end
  if $code = 15
    let rpk = 0.8 / (i(vmi)[2] - i(vmi)[0]) / 1000
    set rp = "$&rpk"
  end
  let iups = iup[1]
  let idns = idn[1]
  set iups = "$&iups"
  set idns = "$&idns"

  * forced pump against the static UP and DN currents at the same code
  if $code = 3 or $code = 15
    tran 5p 42n 0 50p
    let fup = 1
    let fdn = -1
    let vup = -1
    let vdn = -1
    meas tran fup avg i(vmf) from=10n to=20n
    meas tran fdn avg i(vmf) from=30n to=40n
    meas tran vup avg v(xcp3.vdum) from=10n to=20n
    meas tran vdn avg v(xcp3.vdum) from=30n to=40n
    if fup = 1 or fdn = -1 or vup = -1 or vdn = -1
      echo "ERROR: forced current not measured at code $code"
      quit 1
    end
    * The Vcm buffer takes about 40 ns to recover from a forced step, so the
    * current that Rp carries from vdum meanwhile is taken out.
    let vcm = v(vmid)[0]
    let force_up = -1e6 * (fup + (vup - vcm) / ($rp * 1000))
    let force_dn = 1e6 * (fdn + (vdn - vcm) / ($rp * 1000))
    let err_up = 100 * (force_up / (1e6 * $iups) - 1)
    let err_dn = 100 * (force_dn / (1e6 * $idns) - 1)
    echo "forced_up_ua_code$code = $&force_up"
    echo "forced_dn_ua_code$code = $&force_dn"
    echo "forced_up_error_pct_code$code = $&err_up"
    echo "forced_dn_error_pct_code$code = $&err_dn"
    if abs(err_up) > abs($worst_force)
      set worst_force = "$&err_up"
    end
    if abs(err_dn) > abs($worst_force)
      set worst_force = "$&err_dn"
    end
  end
end
echo "icp_worst_error_pct = $worst_code"
echo "forced_worst_error_pct = $worst_force"
echo "mismatch_pct_vcm = $worst_misvcm"
echo "mismatch_pct_swing = $worst_misswing"
echo "rp_kohm = $rp"

* back to code 15 for the free copy
alter vt0 dc = $vlset
alter vt1 dc = $vlset
alter vt2 dc = $vlset
alter vt3 dc = $vlset
alter vt4 dc = 0

* ------------------------------------------------------------------------------
* Vcm and ripple pole
* ------------------------------------------------------------------------------
op
let vcmv = v(vp2)
echo "vcm_v = $&vcmv"

ac dec 50 1meg 2g
let zmag = abs(v(vp2))
let zlow = zmag[0]
let zcut = zlow / sqrt(2)
let fpole = -1
meas ac fp when zmag = zcut fall = 1
if fp < 1e6
  echo "ERROR: ripple pole not found"
  quit 1
end
let fpmhz = fp / 1e6
echo "ripple_pole_mhz = $&fpmhz"

* ------------------------------------------------------------------------------
* Noise at vp against the Gm's reference
* ------------------------------------------------------------------------------
* Ten points a decade from 1 kHz put 10 kHz, 100 kHz, 1 MHz and 10 MHz on
* points 10, 20, 30 and 40. Each device's own vector holds all of its sources.
* noise leaves its integral plot current, with the densities in the one before
noise v(vp4, xtune4.vref) vdda4 dec 10 1k 100meg 1
setplot previous
let spectrum = 0
let spectrum = onoise_spectrum
if length(spectrum) < 41
  echo "ERROR: no noise spectrum at vp"
  quit 1
end
foreach point 10 20 30 40
  let fnoise = frequency[$point]
  let fwant = 1e3 * 10 ^ ($point / 10)
  if abs(fnoise / fwant - 1) > 1e-3
    echo "ERROR: noise point $point is not at a decade"
    quit 1
  end
end
let vn10k = 1e9 * spectrum[10]
let vn100k = 1e9 * spectrum[20]
let vn1m = 1e9 * spectrum[30]
let vn10m = 1e9 * spectrum[40]
if vn1m <= 0 or vn100k <= 0
  echo "ERROR: no noise at vp"
  quit 1
end
echo "vp_noise_10k_nv = $&vn10k"
echo "vp_noise_100k_nv = $&vn100k"
echo "vp_noise_1m_nv = $&vn1m"
echo "vp_noise_10m_nv = $&vn10m"

* named sources at 1 MHz, and whatever the list leaves out
let listed = 0
foreach device xmpv xmpr xmp4 xmp5
  let density = 0
  let density = onoise_n.xcp4.{$device}.nsg13_hv_pmos
  if length(density) < 31
    echo "ERROR: no noise vector for $device"
    quit 1
  end
  let part = 1e9 * density[30]
  let listed = listed + part ^ 2
  echo "vp_noise_1m_nv_$device = $&part"
end
foreach device xmac4 xmrc4 xmac3 xmrc3 xmac2 xmrc2 xmn4 xmn5 xmvf1 xmvf2
  let density = 0
  let density = onoise_n.xcp4.{$device}.nsg13_hv_nmos
  if length(density) < 31
    echo "ERROR: no noise vector for $device"
    quit 1
  end
  let part = 1e9 * density[30]
  let listed = listed + part ^ 2
  echo "vp_noise_1m_nv_$device = $&part"
end
foreach device xrp xrv1 xrv2
  let density = 0
  let density = onoise_n.xcp4.{$device}.nr1
  if length(density) < 31
    echo "ERROR: no noise vector for $device"
    quit 1
  end
  let part = 1e9 * density[30]
  let listed = listed + part ^ 2
  echo "vp_noise_1m_nv_$device = $&part"
end
foreach device xrv1 xrv2
  let density = 0
  let density = onoise_n.xtune4.{$device}.nr1
  if length(density) < 31
    echo "ERROR: no noise vector for $device"
    quit 1
  end
  let part = 1e9 * density[30]
  let listed = listed + part ^ 2
  echo "vp_noise_1m_nv_gm_$device = $&part"
end
let rest = sqrt(abs(vn1m ^ 2 - listed))
echo "vp_noise_1m_nv_others = $&rest"

* ------------------------------------------------------------------------------
* Pulsed run: lvl_up skew, pulse width, power
* ------------------------------------------------------------------------------
tran 2p 32n 0 4p
let tupr = -1
let tdnr = -1
let tupf = -1
let tdnf = -1
let tunf = -1
let tunr = -1
meas tran tupr when v(upp2) = 0.6 rise = 3
meas tran tdnr when v(dnp2) = 0.6 rise = 3
meas tran tupf when v(upp2) = 0.6 fall = 3
meas tran tdnf when v(dnp2) = 0.6 fall = 3
meas tran tunf when v(upn2) = 0.6 fall = 3
meas tran tunr when v(upn2) = 0.6 rise = 3
if tupr < 0 or tdnr < 0 or tupf < 0 or tdnf < 0 or tunf < 0 or tunr < 0
  echo "ERROR: lvl_up edge missing"
  quit 1
end
let skr = abs(tupr - tdnr)
let skf = abs(tupf - tdnf)
let skew = 1e12 * (skr + skf + abs(skr - skf)) / 2
let wid = 1e12 * (tupf - tupr)
let crlead = abs(tunf - tupr)
let crtrail = abs(tunr - tupf)
let cross = 1e12 * (crlead + crtrail + abs(crlead - crtrail)) / 2
echo "lvl_skew_ps = $&skew"
echo "lvl_width_ps = $&wid"
echo "lvl_complement_ps = $&cross"

meas tran ia avg i(vdda2) from = 12n to = 32n
meas tran il avg i(vddl2) from = 12n to = 32n
let pmw = -1000 * (ia * $vaset + il * $vlset)
echo "power_mw = $&pmw"
.endc

.end
