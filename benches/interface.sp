* pga input interface: gain against source resistance, input resistance and input bias current in both ranges
.include $ROOT/circuits/pga_ota.spice
.include $ROOT/circuits/pga.spice
.include $ROOT/benches/fixture.spice

.param level=0
vsourcep sp 0 dc 0.5 ac 0.5
vsourcen sn 0 dc 0.5 ac 0.5 180
vrange rangedrive 0 {vdd * level}
venable enabledrive 0 {vdd}

xdut vinp vinn voutp voutn vcm iref range ena vdd vss pga

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(sp) v(sn) v(vinp) v(vinn) v(voutp) v(voutn)
foreach source 50 200 1000
  foreach level 0 1
    alterparam source = $source
    alterparam level = $level
    reset
    op
    let bias_p = (v(vinp) - v(sp)) / $source
    let bias_n = (v(vinn) - v(sn)) / $source
    wrdata interface_op_{$source}_{$level}.txt bias_p bias_n
    ac lin 1 10k 10k
    let gain = (v(voutp) - v(voutn)) / (v(sp) - v(sn))
    let input = v(vinp) / (v(sp) - v(vinp)) * $source
    wrdata interface_ac_{$source}_{$level}.txt gain input
  end
end
.endc
.end
