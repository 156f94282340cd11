shunt_dc: storage-node shunt regulator, current against a slow supply sweep

* SUPPLY AND SENSE TIED
vsupply vdd 0 1.45
xshunt vdd vdd 0 vlimit

.control
* Sweep downwards from the regulated state. An upward DC continuation can stall on a
* branch with the comparator starved, which no transient reaches.
dc vsupply 1.45 0.9 -1m
let ishunt = -i(vsupply)
let ibase = ishunt[450] $ at 1.0 V
let ion = ibase + 50n

* The full current is the rectifier's output at 0 dBm into 1.2 V (104.7 uA at typical), rounded up.
let ifull = 110u

meas dc on_v when ishunt=ion cross=1
meas dc full_v when ishunt=ifull cross=1

if length(on_v) > 0
  echo "on_v = $&on_v"
end
if length(full_v) > 0
  echo "full_v = $&full_v"
end
.endc
.end
