shunt_dc: storage-node shunt regulator, current against a slow supply sweep

* SUPPLY AND SENSE TIED
vsupply vdd 0 1.45
xshunt vdd vdd 0 vlimit

.control
* TURN-ON AND FULL CURRENT
* Sweep downwards from the regulated state. An upward DC continuation can stall on a
* branch with the comparator starved, which no transient reaches.
dc vsupply 1.45 0.9 -1m
let ishunt = -i(vsupply)
let ibase = ishunt[450] $ at 1.0 V
let ion = ibase + 50n

* The full current is the rectifier's output at 0 dBm into 1.2 V (104.7 uA at typical), rounded up.
let ifull = 110u

* meas prints its own result, so the crossings are measured under other names and each
* figure is printed once.
meas dc on_at when ishunt=ion cross=1
meas dc full_at when ishunt=ifull cross=1

if length(on_at) > 0
  echo "on_v = $&on_at"
end
if length(full_at) > 0
  echo "full_v = $&full_at"
end

* LEAST CURRENT FROM 1.32 V TO 5 V AND BACK
* Above about 3 V the mirrors starve the shunt gate, and the clamp must hold it up in both
* sweep directions. The least current is printed only when both sweeps reached their ends.
dc vsupply 1.32 5 10m
let rising = -i(vsupply)
let rising_end = v(vdd)[length(rising) - 1]
let rising_least = vecmin(rising)
set up_end = "$&rising_end"
set up_least = "$&rising_least"

dc vsupply 5 1.32 -10m
let falling = -i(vsupply)
let falling_end = v(vdd)[length(falling) - 1]
let falling_least = vecmin(falling)

if $up_end > 4.99
  if falling_end < 1.33
    let least_ua = min($up_least, falling_least) * 1e6
    echo "least_ua = $&least_ua"
  end
end
.endc
.end
