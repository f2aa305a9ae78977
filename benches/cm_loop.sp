* pga common-mode loop gain at the ota outputs, both ranges
.include $ROOT/circuits/pga_ota.spice
.include $ROOT/benches/fixture.spice

vsourcep sp 0 dc 0.5
vsourcen sn 0 dc 0.5
.param level=0
vrange rangedrive 0 {vdd * level}
venable enabledrive 0 {vdd}

; ota opened between stage 2 and the cmfb sense
; Both common-mode paths cross the break, the cmfb sense and the network back to the pair and its tail.
xota xp xn drivep driven voutp voutn vcm iref ena vdd vss pga_ota
xnetwork vinp vinn xp xn voutp voutn range vdd vss pga_feedback

; middlebrook probe in common mode, stage 2 side drive* and load side vout*
vinjectp voutp drivep dc 0 ac 0
vinjectn voutn driven dc 0 ac 0
iinjectp 0 voutp dc 0 ac 0
iinjectn 0 voutn dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(drivep) v(driven) v(voutp) v(voutn) i(vinjectp) i(vinjectn)
foreach level 0 1
  alterparam level = $level
  reset
  alter @vinjectp[acmag] = 1
  alter @vinjectn[acmag] = 1
  ac dec 20 10 10g
  let vdrive = (v(drivep) + v(driven)) / 2
  let vload = (v(voutp) + v(voutn)) / 2
  wrdata cm_loop_voltage_{$level}.txt vdrive vload
  alter @vinjectp[acmag] = 0
  alter @vinjectn[acmag] = 0
  alter @iinjectp[acmag] = 1
  alter @iinjectn[acmag] = 1
  ac dec 20 10 10g
  let idrive = (i(vinjectp) + i(vinjectn)) / 2
  wrdata cm_loop_current_{$level}.txt idrive
end
.endc
.end
