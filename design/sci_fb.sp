* Science feedback capacitor with its mode switch

.subckt sci_fb inp out mode vdd vss

* 8 units of 8.8 pF, bottom plates on the output
xu1 p out cap_cmim w=76.6u l=76.6u
xu2 p out cap_cmim w=76.6u l=76.6u
xu3 p out cap_cmim w=76.6u l=76.6u
xu4 p out cap_cmim w=76.6u l=76.6u
xu5 p out cap_cmim w=76.6u l=76.6u
xu6 p out cap_cmim w=76.6u l=76.6u
xu7 p out cap_cmim w=76.6u l=76.6u
xu8 p out cap_cmim w=76.6u l=76.6u

* mode switch under 17 Ohm at ss_cold, at the virtual ground
xsw inp mode p vss sg13_lv_nmos w=160u l=0.13u ng=16 as=54p ad=54p ps=331u pd=331u

* In calibration the input plate follows the output through a small switch, so the
* 70.4 pF holds no charge and couples nothing into the input or v_rst.
xpark p mode_b out vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* mode inverter
xi1 mode_b mode vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi2 mode_b mode vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends sci_fb
