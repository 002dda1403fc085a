* Integrator OTA loop gain by differential double injection (Middlebrook)
* The loop is cut at the OTA outputs, between the OTA and everything it drives.
* Each run gives T = (Tv Ti - 1)/(Tv + Ti + 2) for one switch state: phi1
* (Cf alone in the loop), phi2 (Cs on the inputs) and the hold between irst and
* period 8. irst is not a loop: the outputs are cut off from Cf and the inputs
* sit on v_icm.
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../design/int_ota.sp
.include ../design/int_sc.sp
.include ../design/integrator.sp
.param vdd=1.2
.param state1=0
.param state2=0
.param vac=1
.param iac=0
.param aopen=0
.param copen=1e-18
* A held state leaves the refresh capacitors and both plates of Cs on open
* switches. rshunt gives those nodes 1 nS, which a 1 pF node outweighs above
* 200 Hz, so that Newton sees no floating node.
.options num_threads=1 rshunt=1e9

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
iib ib vss 10u
rib ib vss 10meg

* bias block outputs, 5 uA into a resistor with 10 pF each
vicm icm_src 0 0.35
ricm icm_src v_icm 70k
cicm v_icm 0 10p
vcm cm_src 0 0.52
rcm cm_src v_cm 104k
ccm v_cm 0 10p
vrefi refi_src 0 0.55
rrefi refi_src v_refi 1k
vboot boot_src 0 0.55
rboot boot_src v_boot 1k
vpre pre_src 0 0.55
rpre pre_src v_pre 1k
vbuf buf_src 0 0.55
rbuf buf_src buf 1k

* switch state, held
vphi1 phi1_src 0 {state1*vdd}
rphi1 phi1_src phi1 50
vphi2 phi2_src 0 {state2*vdd}
rphi2 phi2_src phi2 50
virst irst_src 0 0
rirst irst_src irst 50

* integrator with the loop cut at the OTA outputs
xsc buf v_refi v_boot v_pre v_icm v_cm phi1 phi2 irst load_p load_n ip in vdd vss int_sc
xota ipg ing drive_p drive_n phi1 phi2 irst vss v_cm ib vdd vss int_ota
vopen_p ipg ip dc 0 ac {aopen}
vopen_n ing in dc 0 ac {aopen} 180
copen_p ip 0 {copen}
copen_n in 0 {copen}
vinj_p drive_p load_p dc 0 ac {vac}
vinj_n drive_n load_n dc 0 ac {vac} 180
iinj_p 0 load_p dc 0 ac {iac}
iinj_n 0 load_n dc 0 ac {iac} 180
cload_p load_p 0 1p
cload_n load_n 0 1p

* DC state
* Every node that only a transient would settle (the floating OTA inputs, the
* CMFB control nodes, the bootstrap capacitors) is tied to its settled level
* through 1 GH, which is a short at DC and 60 TOhm at 10 kHz. Weak resistive
* keepers left Newton without a solution once mismatch was drawn, and ngspice
* then fell back to a transient operating point with the outputs at the rails.
* The input servo sets the inputs to v_icm and nulls the differential output,
* so it takes up the sample's offset.
bservo_p servo_p 0 v=v(v_icm)-0.5*(v(load_p)-v(load_n))
bservo_n servo_n 0 v=v(v_icm)+0.5*(v(load_p)-v(load_n))
lservo_p servo_p ip 1g
lservo_n servo_n in 1g

* CMFB at its refreshed state
bkeep1 keep1 0 v=0.5*(v(xota.x_p)+v(xota.x_n))-v(xota.vx)+v(xota.vbn1)
lkeep1 keep1 xota.ctrl1 1g
bkeep2 keep2 0 v=0.5*(v(load_p)+v(load_n))-v(v_cm)+v(ib)
lkeep2p keep2 xota.g_p 1g
lkeep2n keep2 xota.g_n 1g

* bootstrap capacitors charged to vdd
bboot_7p boot_7p 0 v=v(xsc.xs7_p.bot)+vdd
lboot_7p boot_7p xsc.xs7_p.top 1g
bboot_7n boot_7n 0 v=v(xsc.xs7_n.bot)+vdd
lboot_7n boot_7n xsc.xs7_n.top 1g
bboot_2 boot_2 0 v=v(xsc.xs2.bot)+vdd
lboot_2 boot_2 xsc.xs2.top 1g
bboot_1p boot_1p 0 v=v(xsc.xs1_p.bot)+vdd
lboot_1p boot_1p xsc.xs1_p.top 1g
bboot_1n boot_1n 0 v=v(xsc.xs1_n.bot)+vdd
lboot_1n boot_1n xsc.xs1_n.top 1g
bboot_8 boot_8 0 v=v(xsc.xs8.bot)+vdd
lboot_8 boot_8 xsc.xs8.top 1g

* bootstrapped gates
* The gate loop of a bootstrapped switch has two DC solutions, and with four
* switches on Newton often settled on neither. Each gate is tied to its level
* in the held state, vdd above terminal a when on and ground when off.
bgate_7p gate_7p 0 v=v(xsc.cfo_p)+vdd
lgate_7p gate_7p xsc.xs7_p.gate 1g
bgate_7n gate_7n 0 v=v(xsc.cfo_n)+vdd
lgate_7n gate_7n xsc.xs7_n.gate 1g
bgate_1p gate_1p 0 v={state1}*(v(v_boot)+vdd)
lgate_1p gate_1p xsc.xs1_p.gate 1g
bgate_1n gate_1n 0 v={state1}*(v(v_boot)+vdd)
lgate_1n gate_1n xsc.xs1_n.gate 1g
bgate_8 gate_8 0 v=0
lgate_8 gate_8 xsc.xs8.gate 1g
bgate_2 gate_2 0 v={state2}*(v(v_boot)+vdd)
lgate_2 gate_2 xsc.xs2.gate 1g
.nodeset v(load_p)=0.52 v(load_n)=0.52 v(xota.x_p)=0.4 v(xota.x_n)=0.4 v(ip)=0.35 v(in)=0.35 v(xota.tail)=0.78
+ v(xota.g_p)=0.6 v(xota.g_n)=0.6 v(xota.ctrl1)=0.42 v(xota.zc_p)=0.4 v(xota.zc_n)=0.4

.control
set worst = 999
set measured = 1
set names = ( phi1 phi2 hold )
foreach index 1 2 3
  set state = $names[$index]
  if $index = 1
    alterparam state1=1
    alterparam state2=0
  end
  if $index = 2
    alterparam state1=0
    alterparam state2=1
  end
  if $index = 3
    alterparam state1=0
    alterparam state2=0
  end

  * voltage injection
  alterparam vac=1
  alterparam iac=0
  reset
  ac dec 40 10k 3g
  let tv = -(v(drive_p)-v(drive_n))/(v(load_p)-v(load_n))
  set vplot = $curplot

  * current injection
  alterparam vac=0
  alterparam iac=1
  reset
  ac dec 40 10k 3g
  let iret = i(vinj_p)-i(vinj_n)
  let ti = -iret/(iret+2)
  let tvv = {$vplot}.tv
  let t = (tvv*ti-1)/(tvv+ti+2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)

  * A measure is called only where its crossing exists.
  let first = tdb[0]
  let last = tdb[length(tdb)-1]
  echo "loop_gain_{$state}_db = $&first"
  if first > 0 and last < 0
    meas ac ugf when tdb=0
    meas ac phu find tph when tdb=0
    let pm = 180+phu
    let ugf_mhz = ugf/1e6
    echo "pm_{$state}_deg = $&pm"
    echo "ugf_{$state}_mhz = $&ugf_mhz"
    if pm < $worst
      set worst = $&pm
    end
  else
    echo "pm_{$state} not measured, the loop gain does not cross 0 dB"
    set measured = 0
  end
end

* OTA alone into its loads, in the hold state
alterparam state1=0
alterparam state2=0
alterparam vac=0
alterparam iac=0
alterparam aopen=1
alterparam copen=1
reset
ac dec 40 10k 3g
let adb = db((v(drive_p)-v(drive_n))/2)
let afirst = adb[0]
let alast = adb[length(adb)-1]
echo "ota_gain_db = $&afirst"
if afirst > 0 and alast < 0
  meas ac ugb when adb=0
  let ota_ugb_mhz = ugb/1e6
  echo "ota_ugb_mhz = $&ota_ugb_mhz"
else
  echo "ota_ugb_mhz not measured"
end

if $measured = 1
  echo "pm_deg = $worst"
else
  echo "pm_deg not measured"
end
.endc
.end
