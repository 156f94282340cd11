WURX antenna banks, small-signal split of the identifier between the branches
.include board.spice
.include ../spice/wurx.spice
.include ../spice/wurx_active.spice

vdd vdd 0 {vdd}

* ANTENNA PATH
vant src 0 dc 0 ac 1
rsrc src ant 50
xsplit ant pa pb 0 divider
xbanka pa qa 0 bank_a
xbankb pb qb 0 bank_b
xmatcha qa rfa 0 match_branch
xmatchb qb rfb 0 match_branch
rsrch ph 0 50
xmatchh ph rfh 0 match_rfh
xdut rfh rfa rfb vdd wake 0 wurx
xsoc socin wake vdd 0 sg13g2_buf_1
cwake wake 0 50f

* ROW BENCH PATH
* A branch port of the wake bench, which the antenna path is referred to
vrow srcrow 0 dc 0 ac 1
rsrcrow srcrow parow 50
rtermrow pbrow 0 50
xbankarow parow qarow 0 bank
xbankbrow pbrow qbrow 0 bank
xmatcharow qarow rfarow 0 match_branch
xmatchbrow qbrow rfbrow 0 match_branch
rsrchrow phrow 0 50
xmatchhrow phrow rfhrow 0 match_rfh
xrow rfhrow rfarow rfbrow vdd wakerow 0 wurx
xsocrow socinrow wakerow vdd 0 sg13g2_buf_1
cwakerow wakerow 0 50f

* BANKS BETWEEN 50 OHM PORTS
vtesta srctesta 0 dc 0 ac 1
rsrctesta srctesta intesta 50
xtesta intesta outtesta 0 bank_a
rloadtesta outtesta 0 50
vtestb srctestb 0 dc 0 ac 1
rsrctestb srctestb intestb 50
xtestb intestb outtestb 0 bank_b
rloadtestb outtestb 0 50

.control
* Three equal carriers 32.5, 37 and 41.5 MHz above the band centre (2441.75 MHz), and their
* mirror images, as in the antenna bench. Every tone and 2.45 GHz lies on the 250 kHz grid.
set identifier = ( 2.47425g 2.47875g 2.48325g )
set mirror = ( 2.40925g 2.40475g 2.40025g )
* The antenna bench's pantenna
let antenna_dbm = -12

ac lin 335 2.4g 2.4835g

* GATE POWER OF EACH PATH
let gate_a = mag(v(xdut.xactive.xenv.ga)) * mag(v(xdut.xactive.xenv.ga))
let gate_b = mag(v(xdut.xactive.xenv.gb)) * mag(v(xdut.xactive.xenv.gb))
let gate_row = mag(v(xrow.xactive.xenv.ga)) * mag(v(xrow.xactive.xenv.ga))
let through_a = 4 * mag(v(outtesta)) * mag(v(outtesta))
let through_b = 4 * mag(v(outtestb)) * mag(v(outtestb))

* A failed meas keeps its old value, so each one starts from -1 and a power that stays
* negative marks it.
let good = 1
let row = -1
meas ac row find gate_row at=2.45g
if row <= 0
  let good = 0
end

let id_a = 0
let id_b = 0
let id_through = 0
foreach f $identifier
  let tone_a = -1
  let tone_b = -1
  let tone_through = -1
  meas ac tone_a find gate_a at=$f
  meas ac tone_b find gate_b at=$f
  meas ac tone_through find through_a at=$f
  if (tone_a <= 0) | (tone_b <= 0) | (tone_through <= 0)
    let good = 0
  end
  let id_a = id_a + tone_a / 3
  let id_b = id_b + tone_b / 3
  let id_through = id_through + tone_through / 3
end

let mi_a = 0
let mi_b = 0
let mi_through = 0
foreach f $mirror
  let tone_a = -1
  let tone_b = -1
  let tone_through = -1
  meas ac tone_a find gate_a at=$f
  meas ac tone_b find gate_b at=$f
  meas ac tone_through find through_b at=$f
  if (tone_a <= 0) | (tone_b <= 0) | (tone_through <= 0)
    let good = 0
  end
  let mi_a = mi_a + tone_a / 3
  let mi_b = mi_b + tone_b / 3
  let mi_through = mi_through + tone_through / 3
end

* FIGURES
* A branch's power is the power at a row bench's branch port that gives the same gate swing.
if good = 1
  let imbalance_db = 10 * log10(id_a / id_b)
  let mirror_imbalance_db = 10 * log10(mi_b / mi_a)
  let insertion_loss_db = -10 * log10(id_through)
  let mirror_insertion_loss_db = -10 * log10(mi_through)
  let branch_a_dbm = antenna_dbm + 10 * log10(id_a / row)
  let branch_b_dbm = antenna_dbm + 10 * log10(id_b / row)
  let mirror_branch_a_dbm = antenna_dbm + 10 * log10(mi_a / row)
  let mirror_branch_b_dbm = antenna_dbm + 10 * log10(mi_b / row)
  echo "imbalance_db = $&imbalance_db"
  echo "mirror_imbalance_db = $&mirror_imbalance_db"
  echo "insertion_loss_db = $&insertion_loss_db"
  echo "mirror_insertion_loss_db = $&mirror_insertion_loss_db"
  echo "branch_a_dbm = $&branch_a_dbm"
  echo "branch_b_dbm = $&branch_b_dbm"
  echo "mirror_branch_a_dbm = $&mirror_branch_a_dbm"
  echo "mirror_branch_b_dbm = $&mirror_branch_b_dbm"
end
.endc
.end
