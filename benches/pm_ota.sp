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
.options num_threads=1 rshunt=1e12

* supplies and references
vdd vdd 0 {vdd}
vss vss 0 0
iib ib vss 10u
rib ib vss 10meg
vicm icm_src 0 0.35
ricm icm_src v_icm 1k
vcm cm_src 0 0.52
rcm cm_src v_cm 1k
vrefi refi_src 0 0.55
rrefi refi_src v_refi 1k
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
xsc buf v_refi v_icm v_cm phi1 phi2 irst load_p load_n ip in vdd vss int_sc
xota ip in drive_p drive_n phi1 phi2 v_cm ib vdd vss int_ota
vinj_p drive_p load_p dc 0 ac {vac}
vinj_n drive_n load_n dc 0 ac {vac} 180
iinj_p 0 load_p dc 0 ac {iac}
iinj_n 0 load_n dc 0 ac {iac} 180
cload_p load_p 0 1p
cload_n load_n 0 1p

* The inputs float at DC in every loop state. A servo through 100 MOhm sets them
* to v_icm and nulls the differential output at DC only (its filter is 1e9 s).
bdiff diff 0 v=v(load_p)-v(load_n)
rlpf diff slow 1e9
clpf slow 0 1
bservo_p servo_p 0 v=v(v_icm)-0.5*v(slow)
bservo_n servo_n 0 v=v(v_icm)+0.5*v(slow)
rservo_p servo_p ip 1e8
rservo_n servo_n in 1e8

* CMFB refresh state for the operating point, as in the block transient
bkeep1 0 xota.ctrl1 i={(0.5*(v(xota.x_p)+v(xota.x_n))-v(xota.vx)+v(xota.vbn1)-v(xota.ctrl1))/1e7}
bkeep2 0 xota.ctrl2 i={(0.5*(v(load_p)+v(load_n))-v(v_cm)+v(ib)-v(xota.ctrl2))/1e7}
* A bootstrap capacitor holds vdd only after a transient. These keepers give
* it that charge at the operating point; above 100 kHz they carry nothing.
bboot_7p 0 xsc.xs7_p.top i={(v(xsc.xs7_p.bot)+vdd-v(xsc.xs7_p.top))/1e7}
bboot_7n 0 xsc.xs7_n.top i={(v(xsc.xs7_n.bot)+vdd-v(xsc.xs7_n.top))/1e7}
bboot_2 0 xsc.xs2.top i={(v(xsc.xs2.bot)+vdd-v(xsc.xs2.top))/1e7}
bboot_1p 0 xsc.xs1_p.top i={(v(xsc.xs1_p.bot)+vdd-v(xsc.xs1_p.top))/1e7}
bboot_1n 0 xsc.xs1_n.top i={(v(xsc.xs1_n.bot)+vdd-v(xsc.xs1_n.top))/1e7}
.nodeset v(load_p)=0.52 v(load_n)=0.52 v(xota.x_p)=0.36 v(xota.x_n)=0.36 v(ip)=0.35 v(in)=0.35

.control
set worst=999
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
  alterparam vac=1
  alterparam iac=0
  reset
  ac dec 40 10k 3g

  let tv=-(v(drive_p)-v(drive_n))/(v(load_p)-v(load_n))
  set vplot=$curplot
  alterparam vac=0
  alterparam iac=1
  reset
  ac dec 40 10k 3g
  let iret=i(vinj_p)-i(vinj_n)
  let ti=-iret/(iret+2)
  let tvv={$vplot}.tv
  let t=(tvv*ti-1)/(tvv+ti+2)
  let tdb=db(t)
  let tph=180/pi*cph(t)
  meas ac ugf when tdb=0
  meas ac phu find tph when tdb=0
  meas ac dcgain find tdb at=100k
  if dcgain < 0
    echo "pm_{$state}_deg = fail (no unity crossing)"
  end
  let pm=180+phu
  let ugf_mhz=ugf/1e6
  echo "pm_{$state}_deg = $&pm"
  echo "ugf_{$state}_mhz = $&ugf_mhz"
  echo "loop_gain_{$state}_db = $&dcgain"
  if $&pm < $worst
    set worst=$&pm
  end
end
echo "pm_deg = $worst"
.endc
.end
