noise_density known-answer case for the calla tests
* ------------------------------------------------------------------
* noise_density.sp  known-answer noise plot for the integration tests
* ------------------------------------------------------------------
* 1 kOhm and 2 kOhm in series at 27 C: input-referred 4kT/3k, white.
iin      0    in   dc 0 ac 1
r1       in   mid  1k
r2       mid  0    2k

* host allowance as in the noise bench, 0.7 pA/rtHz into in
rhost    host_noise  0  1k
bhost    0    in   i = v(host_noise)*0.7p/sqrt(4*1.380649e-23*(temper+273.15)*1k)

.control
set filetype=ascii
noise v(in) iin dec 5 0.5 40k 1
setplot noise1
write noise_density.raw
.endc
.end
