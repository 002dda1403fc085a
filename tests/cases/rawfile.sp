* rawfiles for the reader's tests
* Two plots a file, binary and ASCII; run here with ngspice -b rawfile.sp
.options num_threads=1
vin in 0 dc 0 ac 1 pulse(0 1 1n 0.2n 0.2n 5n 20n)
r1 in out 1k
c1 out 0 1p
.control
tran 0.1n 10n
ac dec 5 1e6 1e9
noise v(out) vin dec 5 1e6 1e9
set filetype=binary
write rc_binary.rawfile tran1.all ac1.all
set filetype=ascii
write rc_ascii.rawfile tran1.all ac1.all
setplot noise1
write rc_noise.rawfile all
.endc
.end
