shunt_loop: storage-node shunt regulator, loop broken at every path from VSTORE into vlimit

.include board.spice

* NORTON FITS
* The storage bench's fits at -10 and 0 dBm, picked by the same rule
.param fitset = {vdd < 1.14 ? -1 : (vdd > 1.26 ? 1 : 0)}
.param i10 = {fitset < 0 ? 12.76u : (fitset > 0 ? 17.95u : 15.16u)}
.param i0 = {fitset < 0 ? 100.87u : (fitset > 0 ? 108.83u : 104.69u)}
.param r10 = {fitset < 0 ? 126.9k : (fitset > 0 ? 117.7k : 120.0k)}
.param r0 = {fitset < 0 ? 129.5k : (fitset > 0 ? 119.0k : 131.6k)}

* RECTIFIER MODEL
.param plevel=-10
.param irect={plevel < -5 ? i10 : i0} rrect={plevel < -5 ? r10 : r0}
irect 0 vstore {irect + 1.2/rrect}
rrect vstore 0 {rrect}

* STORAGE NODE
* The active part is left out. It draws about 1.2 uA, which would lower the shunt's current a
* little, and its supply capacitance is not modelled here.
con vstore 0 10p $ decoupling inside dickson4
xwstore vstore 0 cparasitic c=50f
xstore vstore board cstore
rboard board 0 1m $ 1 Tohm takes the board capacitor off

* LOOP BREAK
* vlimit hangs on its own node x, held by vhold, which carries the injection. Its whole current
* into VDD and SENSE, capacitive parts included, is copied out of the storage node, so the loop
* gain is -v(vstore)/v(x). x is held where the storage node comes to the same voltage, which is
* then an operating point of the closed loop.
* With closed set, x is joined to the storage node instead, so that an operating point of the
* closed loop gives the voltage at which to hold it.
.param guess=0 closed=0 vop=1.45 bset=0.9 eset=0.1 gset=0.5
.if (closed == 1)
vclose vstore x 0
.else
vhold x 0 dc {vop} ac 1
fsupply vstore 0 vsupply 1
fsense vstore 0 vsense 1
.endif
.if (guess == 1)
.nodeset v(xshunt.b)={bset} v(xshunt.e)={eset} v(xshunt.g)={gset} v(vstore)={vop}
.endif
vsupply x supply 0
vsense x sense 0
xshunt supply sense 0 vlimit

* vlimit's nodes carry nA, so every node gets 1 Tohm (1 pA per volt) to ground.
.option rshunt=1e12

.control
define lower(x, y) ((x + y - abs(x - y))/2)
set failed = 0
set board_margin = 360
set chip_margin = 360
set margins = 0
foreach level -10 0
  alterparam plevel = $level
  alterparam guess = 0
  alterparam closed = 0
  alterparam vop = 1.45
  reset

  * OPERATING POINT
  * A sweep of the held node down from 1.45 V, as in shunt_dc, finds where the storage node
  * comes to the held voltage within 1 mV. An operating point of the closed loop, started from
  * the sweep's b, e and g there, then gives the voltage at which x is held. The amplifier
  * integrates, so the gap between the storage node and x moves by volts per mV of x. A gap that
  * leaves the shunt's current within 5% of the rectifier's surplus counts as closed, since the
  * loop gain then moves by 0.4 dB at most.
  dc vhold 1.45 1.0 -1m
  let gap = v(vstore) - v(x)
  meas dc vop when gap=0 cross=1
  if length(vop) > 0
    meas dc bset find v(xshunt.b) when gap=0 cross=1
    meas dc eset find v(xshunt.e) when gap=0 cross=1
    meas dc gset find v(xshunt.g) when gap=0 cross=1
    set swept = $&vop
    alterparam vop = $&vop
    alterparam bset = $&bset
    alterparam eset = $&eset
    alterparam gset = $&gset
    alterparam guess = 1
    alterparam closed = 1
    reset
    op
    let x_closed = v(x)
    let b_closed = v(xshunt.b)
    let e_closed = v(xshunt.e)
    let g_closed = v(xshunt.g)
    set x_new = $&x_closed
    alterparam vop = $&x_closed
    alterparam bset = $&b_closed
    alterparam eset = $&e_closed
    alterparam gset = $&g_closed
    alterparam closed = 0
    reset
    op
    let gap_new = v(vstore) - v(x)
    set gap_new = $&gap_new
    let ishunt = i(vsupply) + i(vsense)
    let rrect_now = @rrect[resistance]
    echo "level $level dBm: held at $x_new V (swept $swept V), storage node off by $gap_new V, shunt $&ishunt A"
    * The closed loop also has false states far from the sweep's point, such as the shunt on at
    * 0.72 V, so the held point must lie within 10 mV of where the sweep crossed.
    if abs($gap_new) gt 0.05*abs(ishunt)*rrect_now or abs($x_new - $swept) gt 10m
      set failed = 1
      echo "level $level dBm: no operating point of the closed loop"
    end

    * BREAK CHECK
    * At 0.1 Hz the tap must follow the held node by the divider's incremental DC ratio, from a
    * sweep that starts at the held point and steps x by 1 mV. The tap also feeds the HBTs
    * through R2, so this ratio is not the resistors' plain ratio. vlimit hangs on an ideally
    * held node, so the check confirms what the netlist shows: no path from VSTORE reaches
    * vlimit but the copied current.
    let x_high = $x_new + 1m
    dc vhold $x_new $&x_high 1m
    let ratio_dc = (v(xshunt.b)[1] - v(xshunt.b)[0])/1m
    set ratio_dc = $&ratio_dc
    alterparam vop = $x_new
    reset
    op
    ac lin 1 0.1 0.1
    let ratio_ac = mag(v(xshunt.b)/v(x))
    let break_error_pct = 100*abs(ratio_ac/$ratio_dc - 1)
    if $level = -10
      echo "divider_ratio = $ratio_dc"
      echo "break_ratio = $&ratio_ac"
      echo "break_error_pct = $&break_error_pct"
    end

    * LOOP GAIN, BOARD AND ON-CHIP CAPACITANCE
    * The phase is unwrapped from +180 or -180 at DC, so it is brought into -360 to 0 before use.
    foreach board 1m 1e12
      alter rboard = $board
      ac dec 40 0.1 100meg
      let loop = -v(vstore)/v(x)
      let loopdb = db(loop)
      let phase = 180/pi*cph(loop)
      meas ac crossing when loopdb=0 fall=1
      if length(crossing) > 0
        meas ac phase_c find phase at=crossing
        if phase_c > 0
          let phase_c = phase_c - 360
        end
        let margin = 180 + phase_c
        echo "level $level dBm, rboard $board: crossing $&crossing Hz, margin $&margin degrees"
        if $board = 1m
          let board_margin = lower($board_margin, margin)
          set board_margin = $&board_margin
        else
          let chip_margin = lower($chip_margin, margin)
          set chip_margin = $&chip_margin
        end
        let margins = $margins + 1
        set margins = $&margins
      end
      unlet crossing
    end
  else
    set failed = 1
    echo "level $level dBm: no operating point in the sweep"
  end
end

* Both levels with both capacitances must have crossed
if $failed = 0 and $margins = 4
  let phase_margin_deg = $board_margin
  let onchip_phase_margin_deg = $chip_margin
  echo "phase_margin_deg = $&phase_margin_deg"
  echo "onchip_phase_margin_deg = $&onchip_phase_margin_deg"
end
.endc
.end
