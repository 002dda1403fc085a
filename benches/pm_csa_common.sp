* Charge amplifier loop gain by voltage injection at the amplifier's input gate

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../design/csa.sp
.include ../design/buffer.sp
.include ../design/bias.sp
.param vdd=1.2
.options num_threads=1

vdd vdd 0 {vdd}
ibias vdd ibias 10u
rbias vdd ibias 10meg
xbias ibias 0 v_rst v_ls v_refi v_boot v_pre v_icm v_cm ib_csa ib_buf ib_ota ib_rep vdd 0 bias

* detector
cdet inp 0 20p

* core with its feedback, the injection source at its gate
vinj gate inp dc 0 ac 1
xamp gate v_rst out mode rst 0 ib_csa vdd 0 csa_amp
xcal inp out cal_cap
xsci inp out mode vdd 0 sci_fb

* States: 2 is the hard reset, 0 open, -1 open with the SAR sampling, others
* the release switch's gate voltage.
* The slow reset itself gives the hard reset. For the release it stays open and
* a switch of its size in a known gate state stands for it, down to open.
vrst rst 0 0
vhold hold_off 0 0
xrst inp out rst 0 hold_off mode ib_rep vdd 0 slow_reset
vsw gsw 0 0
xsw inp gsw out 0 sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
* holds the operating point with the switch open, invisible above 10 kHz
lhold inp out 1meg

* next stages: the buffer with its level shift, the SAR's switch and 1 pF
* Outside the hard reset the level-shift switch stays weakly on, tens of MOhm.
* Fully off, it left the follower's gate without a DC path, and the operating
* point put it near 0.7 V by leakage, with the follower almost off, where it
* really holds the level sampled from v_ls. A 1 MH inductor in its place broke
* the operating point of one release state.
vls ls 0 0
xbuf out buf ls v_ls ib_buf vdd 0 buffer
vsar sar 0 0
xsar out sar sar_c 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcsar sar_c 0 cap_cmim w=25.6u l=25.6u

.control
let supply = @vdd[dc]
let pm_deg = 999
foreach state 2 1.0 0.9 0.85 0.8 0.775 0.75 0.725 0.7 0.65 0 -1
  if $state = 2
    alter vrst dc = $&supply
    alter vhold dc = 0
    alter vls dc = $&supply
    alter vsw dc = 0
  else
    alter vrst dc = 0
    alter vhold dc = $&supply
    alter vls dc = 0.25
    if $state = 0
      alter vsw dc = 0
    else
      if $state = -1
        alter vsw dc = 0
        alter vsar dc = $&supply
      else
        alter vsw dc = $state
      end
    end
  end
  ac dec 40 100k 2g
  let loop = -v(inp)/v(gate)
  let mag = db(loop)
  let ph = 180/pi*cph(loop)
  meas ac fc when mag=0 fall=last
  meas ac phc find ph when mag=0 fall=last
  let pm = 180 + phc
  echo state $state fc $&fc pm $&pm
  if pm < pm_deg
    let pm_deg = pm
  end
end
print pm_deg
.endc
