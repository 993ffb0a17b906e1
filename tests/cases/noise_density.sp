noise_density known-answer case for the calla tests
* ------------------------------------------------------------------
* noise_density.sp  known-answer noise plot for the integration tests
* ------------------------------------------------------------------
* 1 kOhm and 2 kOhm in series at 27 C: input-referred 4kT/3k, white.
iin      0    in   dc 0 ac 1
r1       in   mid  1k
r2       mid  0    2k

* host ISINK source, here a white 0.7 pA/rtHz into in, named as the
* benches name the application circuit
.subckt host_white out
rnoise   host_noise  0  1k
bnoise   0    out  i = v(host_noise)*0.7p/sqrt(4*1.380649e-23*(temper+273.15)*1k)
.ends host_white
xisink_host  in  host_white

.control
set filetype=ascii
noise v(in) iin dec 5 0.5 40k 1
setplot noise1
write noise_density.raw
.endc
.end
