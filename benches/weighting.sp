Weighting function: 4 fC impulses at stepped delays

.include channel_common.sp
vmode mode_s 0 0

* 4 fC as a 5 ns detector pulse, one in each crossing from crossing 3
* Crossings 2 (the first after the bypass opens), 5, 25 and 47 are empty, and the
* baseline under each impulse is interpolated between them. The delays count from
* the start of period 0 of their crossing, 4 ns apart over the release and the
* peak (periods 0.5 to 8). They rise from crossing to crossing, but the earliest
* comes last: a late charge leaves about 1 % of its peak in the next crossing,
* and an early one the least (note on ENC).
vq inp q 0
iw03 q 0 pulse(0 0.8u {tzero+48*tclk+19.3n} 0.1n 0.1n 4.9n {1000*tclk})
iw04 q 0 pulse(0 0.8u {tzero+64*tclk+28.9n} 0.1n 0.1n 4.9n {1000*tclk})
* crossing 5 is empty, at the knee of the baseline's settling after the bypass
iw06 q 0 pulse(0 0.8u {tzero+96*tclk+38n} 0.1n 0.1n 4.9n {1000*tclk})
iw07 q 0 pulse(0 0.8u {tzero+112*tclk+42n} 0.1n 0.1n 4.9n {1000*tclk})
iw08 q 0 pulse(0 0.8u {tzero+128*tclk+46n} 0.1n 0.1n 4.9n {1000*tclk})
iw09 q 0 pulse(0 0.8u {tzero+144*tclk+50n} 0.1n 0.1n 4.9n {1000*tclk})
iw10 q 0 pulse(0 0.8u {tzero+160*tclk+54n} 0.1n 0.1n 4.9n {1000*tclk})
iw11 q 0 pulse(0 0.8u {tzero+176*tclk+58n} 0.1n 0.1n 4.9n {1000*tclk})
iw12 q 0 pulse(0 0.8u {tzero+192*tclk+62n} 0.1n 0.1n 4.9n {1000*tclk})
iw13 q 0 pulse(0 0.8u {tzero+208*tclk+66n} 0.1n 0.1n 4.9n {1000*tclk})
iw14 q 0 pulse(0 0.8u {tzero+224*tclk+70n} 0.1n 0.1n 4.9n {1000*tclk})
iw15 q 0 pulse(0 0.8u {tzero+240*tclk+74n} 0.1n 0.1n 4.9n {1000*tclk})
iw16 q 0 pulse(0 0.8u {tzero+256*tclk+78n} 0.1n 0.1n 4.9n {1000*tclk})
iw17 q 0 pulse(0 0.8u {tzero+272*tclk+82n} 0.1n 0.1n 4.9n {1000*tclk})
iw18 q 0 pulse(0 0.8u {tzero+288*tclk+86n} 0.1n 0.1n 4.9n {1000*tclk})
iw19 q 0 pulse(0 0.8u {tzero+304*tclk+90n} 0.1n 0.1n 4.9n {1000*tclk})
iw20 q 0 pulse(0 0.8u {tzero+320*tclk+94n} 0.1n 0.1n 4.9n {1000*tclk})
iw21 q 0 pulse(0 0.8u {tzero+336*tclk+98n} 0.1n 0.1n 4.9n {1000*tclk})
iw22 q 0 pulse(0 0.8u {tzero+352*tclk+102n} 0.1n 0.1n 4.9n {1000*tclk})
iw23 q 0 pulse(0 0.8u {tzero+368*tclk+106n} 0.1n 0.1n 4.9n {1000*tclk})
iw24 q 0 pulse(0 0.8u {tzero+384*tclk+110n} 0.1n 0.1n 4.9n {1000*tclk})
* crossing 25 is empty, in the middle of the run
iw26 q 0 pulse(0 0.8u {tzero+416*tclk+114n} 0.1n 0.1n 4.9n {1000*tclk})
iw27 q 0 pulse(0 0.8u {tzero+432*tclk+118n} 0.1n 0.1n 4.9n {1000*tclk})
iw28 q 0 pulse(0 0.8u {tzero+448*tclk+122n} 0.1n 0.1n 4.9n {1000*tclk})
iw29 q 0 pulse(0 0.8u {tzero+464*tclk+126n} 0.1n 0.1n 4.9n {1000*tclk})
iw30 q 0 pulse(0 0.8u {tzero+480*tclk+130n} 0.1n 0.1n 4.9n {1000*tclk})
iw31 q 0 pulse(0 0.8u {tzero+496*tclk+134n} 0.1n 0.1n 4.9n {1000*tclk})
iw32 q 0 pulse(0 0.8u {tzero+512*tclk+138n} 0.1n 0.1n 4.9n {1000*tclk})
iw33 q 0 pulse(0 0.8u {tzero+528*tclk+142n} 0.1n 0.1n 4.9n {1000*tclk})
iw34 q 0 pulse(0 0.8u {tzero+544*tclk+146n} 0.1n 0.1n 4.9n {1000*tclk})
iw35 q 0 pulse(0 0.8u {tzero+560*tclk+150n} 0.1n 0.1n 4.9n {1000*tclk})
iw36 q 0 pulse(0 0.8u {tzero+576*tclk+154n} 0.1n 0.1n 4.9n {1000*tclk})
iw37 q 0 pulse(0 0.8u {tzero+592*tclk+163.8n} 0.1n 0.1n 4.9n {1000*tclk})
iw38 q 0 pulse(0 0.8u {tzero+608*tclk+183.1n} 0.1n 0.1n 4.9n {1000*tclk})
iw39 q 0 pulse(0 0.8u {tzero+624*tclk+202.3n} 0.1n 0.1n 4.9n {1000*tclk})
iw40 q 0 pulse(0 0.8u {tzero+640*tclk+221.6n} 0.1n 0.1n 4.9n {1000*tclk})
iw41 q 0 pulse(0 0.8u {tzero+656*tclk+240.9n} 0.1n 0.1n 4.9n {1000*tclk})
iw42 q 0 pulse(0 0.8u {tzero+672*tclk+260.1n} 0.1n 0.1n 4.9n {1000*tclk})
iw43 q 0 pulse(0 0.8u {tzero+688*tclk+279.4n} 0.1n 0.1n 4.9n {1000*tclk})
iw44 q 0 pulse(0 0.8u {tzero+704*tclk+289.1n} 0.1n 0.1n 4.9n {1000*tclk})
iw45 q 0 pulse(0 0.8u {tzero+720*tclk+298.7n} 0.1n 0.1n 4.9n {1000*tclk})
iw46 q 0 pulse(0 0.8u {tzero+736*tclk+9.6n} 0.1n 0.1n 4.9n {1000*tclk})
* crossing 47 is empty, the last

.tran 1n {tzero+768.5*tclk}

.control
set filetype=binary
* the run time is the rawfile's age against this mark
shell touch weighting.start
save v(out_cal_p) v(out_cal_n) i(vq) v(xfe.buf) v(xfe.v_refi) v(xfe.phi1)
run
write weighting.raw v(out_cal_p) v(out_cal_n) i(vq) v(xfe.buf) v(xfe.v_refi) v(xfe.phi1)
.endc
.end
