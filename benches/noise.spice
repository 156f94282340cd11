WURX noise bench, detector output noise referred to the branch input (an estimate)
.param pbranch=-40
.param freq=2.45g
.param vbranch={2*sqrt(100*1e-3*pwr(10, pbranch/10))}
.include board.spice
.include ../spice/wurx_active.spice

* A small identifier on A gives the square-law gain from branch power to vd.
venva enva 0 pwl(0 0 0.1u 0 0.12u 1)
bsrca srca 0 v={vbranch}*v(enva)*sin(2*pi*freq*time)
vsrca srca pa dc 0 ac 1
rsrca pa pa1 50
rsrcb pb 0 50
xbanka pa1 qa 0 bank
xbankb pb qb 0 bank
xmatcha qa rfa 0 match_branch
xmatchb qb rfb 0 match_branch

* SOLVER
* The charge tolerance is raised so that nodes with no RF on them stop cutting the step.
.option chgtol=1e-12 trtol=15

* ngspice has no noise analysis with KLU, which the project's options select, so this deck
* goes back to its sparse solver.
.option sparse

vdd vdd 0 {vdd}
xdut rfa rfb vdd wake 0 wurx_active
vsoc soc 0 {vdd}
xsoc socin wake soc 0 sg13g2_buf_1
cwake wake 0 50f

.control
* Branch power of the identifier, as pbranch above
let power_w = 1e-7
save v(xdut.outa) v(xdut.outb)
tran 1n 2.5u 0 20p
let vd = v(xdut.outb) - v(xdut.outa)
meas tran vd_off avg vd from=0 to=0.1u
meas tran vd_on avg vd from=2u to=2.5u
let gain = (vd_on - vd_off) / power_w
set gain_v_per_w = "$&gain"

* A save list keeps .noise from writing its own vectors, so the list is cleared first.
delete all
noise v(xdut.outb, xdut.outa) vsrca dec 10 10 100meg
setplot noise2
let output_noise_uv = onoise_total * 1e6
echo "output_noise_uv = $&output_noise_uv"
if $gain_v_per_w > 0
  let input_noise_dbm = 10 * log10(1e3 * onoise_total / $gain_v_per_w)
  echo "input_noise_dbm = $&input_noise_dbm"
end
.endc
.end
