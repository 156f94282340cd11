* Reference start-up after a 10 us and a 10 ms supply ramp
.include board.spice

* SUPPLY
.param tramp=10u
vramp ramp 0 pwl(0 0 {tramp} {vdd})
rsource ramp vdd 10
xlimit vdd vdd 0 vlimit

* REFERENCE AND ITS LOADS
xref vdd 0 idet isub iref
vprobe idet ibias 0
xdet rfa rfb outa outb ibias vdd 0 envdet_pair
xsub outa outb suba subb isub vdd 0 subtractor
rporta porta 0 50
xmatcha porta rfa 0 match_branch
rportb portb 0 50
xmatchb portb rfb 0 match_branch

* RESISTOR COPY
* Same rhigh as R1 of iref, held at about the voltage that it sees in the core.
vcopy copy 0 60m
xcopy copy 0 0 rhigh w=1u l=81u b=9 m=1
bkelvin kelvin 0 v=temper+273.15

.save i(vprobe) i(vcopy) v(kelvin) v(vdd) @n.xref.xms1.nsg13_lv_pmos[ids]

.control
* FAST RAMP
tran 0.1u 300u 0 0.1u
let final = i(vprobe)[length(i(vprobe))-1]
let rcopy = 60m/abs(i(vcopy)[length(i(vcopy))-1])
let kelvin = v(kelvin)[length(v(kelvin))-1]

* The degenerated NMOS has its bulk on VSS, so the slope factor cancels and n = 1.
let expected = 1.380649e-23*kelvin/1.602176634e-19*ln(8)/rcopy
let ratio = final/expected
let final_na = final*1e9
let expected_na = expected*1e9
print final_na expected_na ratio

* Last sample outside 5% of the final current. A core that never started has a final current
* far below expected, and then no settle time is printed.
let outside = abs(i(vprobe)-final) gt 0.05*abs(final)
let settle_us = vecmax(time*outside)*1e6
if (ratio ge 0.5) & (ratio le 2)
  print settle_us
else
  echo "startup: final current outside 0.5 to 2 times Vt ln 8 / R, no settle time"
end

* SLOW RAMP
* A storage node charged by the harvester rises over milliseconds. Settling is counted from
* the end of the ramp, and the injector's peak current shows that the start-up branch acted.
alterparam tramp=10m
reset
tran 1u 10.3m 0 1u
let slow_final = i(vprobe)[length(i(vprobe))-1]
let rcopy = 60m/abs(i(vcopy)[length(i(vcopy))-1])
let kelvin = v(kelvin)[length(v(kelvin))-1]
let expected = 1.380649e-23*kelvin/1.602176634e-19*ln(8)/rcopy
let slow_ratio = slow_final/expected
let inject_na = vecmax(abs(@n.xref.xms1.nsg13_lv_pmos[ids]))*1e9
print slow_ratio inject_na
let slow_outside = abs(i(vprobe)-slow_final) gt 0.05*abs(slow_final)
let slow_ramp_settle_us = max(vecmax(time*slow_outside) - 10m, 0)*1e6
if (slow_ratio ge 0.5) & (slow_ratio le 2)
  print slow_ramp_settle_us
else
  echo "startup: final current after the slow ramp outside 0.5 to 2 times Vt ln 8 / R, no settle time"
end
.endc
.end
