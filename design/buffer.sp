* Buffer: switched-capacitor level shift and a PMOS source follower

.subckt buffer in buf ls v_ls ib vdd vss

* level shift: C1 sampled to v_ls while the CSA is in reset
xc1 gn in cap_cmim w=51.6u l=51.6u
xls gn ls v_ls vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* estimated wire load on the follower gate
cwg gn vss 20f

* follower with body on source, 0.20 mA at about 0.5 V gate-source
xmf vss gn buf buf sg13_lv_pmos w=80u l=0.3u ng=8 as=27.2p ad=27.2p ps=165u pd=165u

* current source, x20 of the bias diode; long for a flat current over 0.55 to 0.80 V
xpb ib ib vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcs buf ib vdd vdd sg13_lv_pmos w=40u l=2u ng=4 as=13.6p ad=13.6p ps=83u pd=83u

.ends buffer
