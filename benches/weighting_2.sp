Weighting function, second half: 4 fC impulses at stepped delays from period 6

.include channel_common.sp
vmode mode_s 0 0

* 4 fC as a 5 ns detector pulse, one in each crossing from crossing 3
* Crossing 2 is the empty reference. The delays count from the start of period 0
* of their crossing, 4 ns apart over the release and the peak (periods 2 to 8).
* One run of all 42 crossings stops on timestep too small near 8.7 us, so the
* impulses are split over two decks of 24 crossings.
vq inp q 0
iw03 q 0 pulse(0 0.8u {tzero+48*tclk+110n} 0.1n 0.1n 4.9n {1000*tclk})
iw04 q 0 pulse(0 0.8u {tzero+64*tclk+114n} 0.1n 0.1n 4.9n {1000*tclk})
iw05 q 0 pulse(0 0.8u {tzero+80*tclk+118n} 0.1n 0.1n 4.9n {1000*tclk})
iw06 q 0 pulse(0 0.8u {tzero+96*tclk+122n} 0.1n 0.1n 4.9n {1000*tclk})
iw07 q 0 pulse(0 0.8u {tzero+112*tclk+126n} 0.1n 0.1n 4.9n {1000*tclk})
iw08 q 0 pulse(0 0.8u {tzero+128*tclk+130n} 0.1n 0.1n 4.9n {1000*tclk})
iw09 q 0 pulse(0 0.8u {tzero+144*tclk+134n} 0.1n 0.1n 4.9n {1000*tclk})
iw10 q 0 pulse(0 0.8u {tzero+160*tclk+138n} 0.1n 0.1n 4.9n {1000*tclk})
iw11 q 0 pulse(0 0.8u {tzero+176*tclk+142n} 0.1n 0.1n 4.9n {1000*tclk})
iw12 q 0 pulse(0 0.8u {tzero+192*tclk+146n} 0.1n 0.1n 4.9n {1000*tclk})
iw13 q 0 pulse(0 0.8u {tzero+208*tclk+150n} 0.1n 0.1n 4.9n {1000*tclk})
iw14 q 0 pulse(0 0.8u {tzero+224*tclk+154n} 0.1n 0.1n 4.9n {1000*tclk})
iw15 q 0 pulse(0 0.8u {tzero+240*tclk+163.8n} 0.1n 0.1n 4.9n {1000*tclk})
iw16 q 0 pulse(0 0.8u {tzero+256*tclk+183.1n} 0.1n 0.1n 4.9n {1000*tclk})
iw17 q 0 pulse(0 0.8u {tzero+272*tclk+202.3n} 0.1n 0.1n 4.9n {1000*tclk})
iw18 q 0 pulse(0 0.8u {tzero+288*tclk+221.6n} 0.1n 0.1n 4.9n {1000*tclk})
iw19 q 0 pulse(0 0.8u {tzero+304*tclk+240.9n} 0.1n 0.1n 4.9n {1000*tclk})
iw20 q 0 pulse(0 0.8u {tzero+320*tclk+260.1n} 0.1n 0.1n 4.9n {1000*tclk})
iw21 q 0 pulse(0 0.8u {tzero+336*tclk+279.4n} 0.1n 0.1n 4.9n {1000*tclk})
iw22 q 0 pulse(0 0.8u {tzero+352*tclk+289.1n} 0.1n 0.1n 4.9n {1000*tclk})
iw23 q 0 pulse(0 0.8u {tzero+368*tclk+298.7n} 0.1n 0.1n 4.9n {1000*tclk})

.tran 1n {tzero+384.5*tclk}

.control
set filetype=binary
* the run time is the rawfile's age against this mark
shell touch weighting_2.start
save v(out_cal_p) v(out_cal_n) i(vq) v(xfe.buf) v(xfe.v_refi) v(xfe.phi1)
run
write weighting_2.raw v(out_cal_p) v(out_cal_n) i(vq) v(xfe.buf) v(xfe.v_refi) v(xfe.phi1)
.endc
.end
