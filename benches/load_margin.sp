* pga differential loop gain at the ota inputs against the load on each output, both ranges
.include $ROOT/circuits/pga_ota.spice
.include $ROOT/benches/fixture.spice

vsourcep sp 0 dc 0.5
vsourcen sn 0 dc 0.5
vrange rangedrive 0 {vdd * level}
venable enabledrive 0 {vdd}
.param level=0

xnetwork vinp vinn netp netn voutp voutn range vdd vss pga_feedback
xota xp xn voutp voutn voutp voutn vcm iref ena vdd vss pga_ota

; middlebrook probe as in the dm_loop bench
vinjectp xp netp dc 0 ac 0
vinjectn xn netn dc 0 ac 0
iinjectp 0 xp dc 0 ac 0
iinjectn 0 xn dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xp) v(xn) v(netp) v(netn) i(vinjectp) i(vinjectn)
foreach level 0 1
  foreach load 2 3 4 5 6 8 10 13 16 20 25 30 40 50 65 80
    alterparam level = $level
    reset
    alter cloadp = {$load}p
    alter cloadn = {$load}p
    alter @vinjectp[acmag] = 1
    alter @vinjectn[acmag] = 1
    alter @vinjectn[acphase] = 180
    ac dec 20 10 10g
    let vnetwork = v(netp) - v(netn)
    let vota = v(xp) - v(xn)
    wrdata load_margin_voltage_{$level}_{$load}.txt vnetwork vota
    alter @vinjectp[acmag] = 0
    alter @vinjectn[acmag] = 0
    alter @iinjectp[acmag] = 1
    alter @iinjectn[acmag] = 1
    alter @iinjectn[acphase] = 180
    ac dec 20 10 10g
    let inetwork = i(vinjectp) - i(vinjectn)
    wrdata load_margin_current_{$level}_{$load}.txt inetwork
  end
end
.endc
.end
