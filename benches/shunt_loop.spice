shunt_loop: storage-node shunt regulator, loop gain broken at SENSE with the board capacitor

.include board.spice

* RECTIFIER MODEL
* Norton model of dickson4 behind match_rfh, from runs into 1.2 V and 1.32 V at typical:
* 15.2 uA at 1.2 V with 119 kohm output resistance at -10 dBm, 104.7 uA with 132 kohm at 0 dBm.
.param irect=15.2u rrect=119k
irect 0 vdd {irect + 1.2/rrect}
rrect vdd 0 {rrect}

* The linear model would reach 4 V open-circuit, where the overdriven mirrors leave a second
* operating point with the shunt off. A bench clamp from 1.5 V removes it and draws nothing at 1.3 V.
dclamp vdd clamp dideal
vclamp clamp 0 1.5
.model dideal d(is=1e-15 n=1)

* STORAGE NODE
con vdd 0 10p $ decoupling inside dickson4
xstore vdd 0 cstore

* LOOP BREAK
lbreak vdd sense 1e6
cinject inject sense 1
vinject inject 0 dc 0 ac 1
xshunt vdd sense 0 vlimit

.control
* -10 DBM
ac dec 40 0.1 100meg
let loop = -v(vdd)/v(sense)
let loopdb = db(loop)
let phase = 180/pi*cph(loop)
meas ac crossing when loopdb=0 fall=1
if length(crossing) > 0
  meas ac phase_c find phase at=crossing
  set margin_low = "$&phase_c"
end
unlet crossing

* 0 DBM
alterparam irect=104.7u
alterparam rrect=132k
reset
ac dec 40 0.1 100meg
let loop = -v(vdd)/v(sense)
let loopdb = db(loop)
let phase = 180/pi*cph(loop)
meas ac crossing when loopdb=0 fall=1
if length(crossing) > 0
  meas ac phase_c find phase at=crossing
  set margin_high = "$&phase_c"
end

if $?margin_low
  if $?margin_high
    let phase_margin_deg = 180 + min($margin_low, $margin_high)
    echo "phase_margin_deg = $&phase_margin_deg"
  end
end
.endc
.end
