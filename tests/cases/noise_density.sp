noise_density known-answer case for the calla tests
* ------------------------------------------------------------------
* noise_density.sp  known-answer noise plot for the integration tests
* ------------------------------------------------------------------
* 1 kOhm and 2 kOhm in series at 27 C: input-referred 4kT/3k, white.
iin      0    in   dc 0 ac 1
r1       in   mid  1k
r2       mid  0    2k
.control
set filetype=ascii
noise v(in) iin dec 5 0.5 40k 1
setplot noise1
write noise_density.raw
.endc
.end
