shunt_loop: storage-node shunt regulator, loop gain broken at SENSE with the board capacitor

.include board.spice

* RECTIFIER MODEL
* Norton model of dickson4 behind match_rfh, from runs into 1.2 V and 1.32 V at typical:
* 15.2 uA at 1.2 V with 119 kohm output resistance at -10 dBm, 104.7 uA with 132 kohm at 0 dBm.
.param irect=15.2u rrect=119k
irect 0 vdd {irect + 1.2/rrect}
rrect vdd 0 {rrect}

* STORAGE NODE
con vdd 0 10p $ decoupling inside dickson4
xstore vdd 0 cstore

* LOOP BREAK
lbreak vdd sense 1e6
cinject inject sense 1
vinject inject 0 dc 0 ac 1
xshunt vdd sense 0 vlimit

* STARTING GUESS
* The linear model would reach 15 V open-circuit, and without a guess the operating point fails
* at slow and fast. 1 Tohm from every node, 1 pA per volt, and a guess near regulation settle it.
.option rshunt=1e12
.nodeset v(vdd)=1.27 v(xshunt.g)=0.6

.control
* -10 DBM
* The phase is unwrapped from +180 or -180 at DC, so it is brought into -360 to 0 before use.
ac dec 40 0.1 100meg
let loop = -v(vdd)/v(sense)
let loopdb = db(loop)
let phase = 180/pi*cph(loop)
meas ac crossing when loopdb=0 fall=1
if length(crossing) > 0
  meas ac phase_c find phase at=crossing
  if phase_c > 0
    let phase_c = phase_c - 360
  end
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
  if phase_c > 0
    let phase_c = phase_c - 360
  end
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
