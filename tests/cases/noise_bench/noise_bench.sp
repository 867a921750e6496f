* =============================================================================
* noise_bench.sp  Resistor noise through the output files of noise.sp
* =============================================================================

* inoise of a 10 kohm resistor into a capacitor is sqrt(4kTR) at every frequency
vnin   in    0     dc 0 ac 1
rser   in    out   10k
cout   out   0     1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) vnin dec 20 1k 1g
setplot previous
wrdata noise.txt inoise_spectrum onoise_spectrum
quit
.endc

.end
