regloop: envelope response of the running oscillator to a current step into the integrator
* The run starts as osc does. The first burst moves the bias line vbn, which
* then settles with a time constant of about 1.9 us and drags the amplitude
* with it, so the step waits until 19 us. It enters at 19 us and leaves at
* 22.5 us, so the record holds a rising and a falling edge.
.param supply = {vdd}
.param preset = {vdd < 3.15 ? 1.245 : (vdd > 3.45 ? 1.165 : 1.24)}
.param release = 3u
.param step = 2n
.param rise = 19u
.param fall = 22.5u
.include $ROOT/bench/osc_core.inc

* step into the integrator, about 5% of the pull-up
istep 0 xosc.integrator pwl(0 0 {rise} 0 {rise + 10n} {step} {fall} {step} {fall + 10n} 0)

* string 2 and both capacitors at this corner, near the bridge level
xstrings strings_replica strings_replica string_top string_bottom 0 resarray_reg
vreplica strings_replica 0 1.2
vstring_top string_top 0 1.205
vstring_bottom string_bottom 0 1.2
xintegrator_copy integrator_top 0 0 caparray_reg
vintegrator_top integrator_top 0 dc 1.2 ac 1
xripple_copy ripple_top 0 cap_cmim w=12u l=12u
vripple_top ripple_top 0 dc 1.2 ac 1

.control
set num_threads=1
op
let string = 0.005 / -i(vstring_top) / 1000
set string_value = "$&string"
ac lin 1 100k 100k
let integrator = imag(-i(vintegrator_top)) / (2 * pi * 1e5) * 1e12
let ripple = imag(-i(vripple_top)) / (2 * pi * 1e5) * 1e12
set integrator_value = "$&integrator"
set ripple_value = "$&ripple"
* read by spec/regloop.py
echo "string_kohm = $string_value"
echo "integrator_pf = $integrator_value"
echo "ripple_pf = $ripple_value"
set wr_singlescale
set wr_vecnames
save all @istep[current]
tran 1n 26u 17u 2.5n uic
let clk = v(clk)
let outp = v(outp)
let outn = v(outn)
let vdd = v(vdd)
let step = @istep[current]
wrdata regloop.dat clk outp outn vdd step
.endc
.end
