shunt_5v: storage-node shunt regulator held at 5 V, node voltages for the datasheet's ratings

* The start from 5 V is a check that the shunt has no off state, not an operating condition.
* This operating point gives every node of vlimit there, so that the devices whose pairs pass
* their rating can be named.
vsupply vdd 0 5
xshunt vdd vdd 0 vlimit
.option rshunt=1e12

.control
op
let current_ua = -i(vsupply)*1e6
echo "current_ua = $&current_ua"
print all
.endc
.end
