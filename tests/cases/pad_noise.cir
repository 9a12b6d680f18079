asymmetric resistive pad, noise
.temp ${temp}

* 50 ohm in series into a 100 ohm shunt, both held at 290 K
.subckt pad a b
rseries a b 50 dtemp=${dtemp}
rshunt b 0 100 dtemp=${dtemp}
.ends

vsrc e1 0 dc 0 ac 1
rsource e1 p1 50 noisy=0
xpad p1 p2 pad
rload p2 0 50 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(p2) vsrc lin 50 3.1G 8G
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
