Known noise of a resistor for the noise integration
* 1 Mohm at 300.15 K: 128.7 nV/rtHz at the output, 128.7 fA/rtHz at the input
.temp 27
iin 0 out dc 0 ac 1
r1 out 0 1meg
.control
set num_threads=1
noise v(out) iin dec 50 10 100k
setplot noise1
write noise.raw onoise_spectrum inoise_spectrum
.endc
.end
