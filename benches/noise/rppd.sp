lone rppd unit against 4kTR: the kit's resistors must make thermal noise before the integrator's run is trusted
.include corner.inc

* R_IN UNIT, NO DC CURRENT: thermal noise alone
IDRIVE 0 top dc 0 ac 1
XRUNIT top 0 0 rppd w=2u l=154u

.control
set num_threads=1
set filetype=binary
noise v(top) idrive dec 10 1 1meg
setplot previous
write noise_rppd.raw onoise_spectrum inoise_spectrum
shell ps -C ngspice -o times -o args
.endc
.end
