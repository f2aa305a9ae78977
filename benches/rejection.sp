* pga supply and common-mode rejection, both ranges
.include $ROOT/circuits/pga_ota.spice
.include $ROOT/circuits/pga.spice
.include $ROOT/benches/fixture.spice

.param level=0
vsourcep sp 0 dc 0.5 ac 0
vsourcen sn 0 dc 0.5 ac 0
vrange rangedrive 0 {vdd * level}
venable enabledrive 0 {vdd}

xdut vinp vinn voutp voutn vcm iref range ena vdd vss pga

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(voutp) v(voutn)
foreach level 0 1
  alterparam level = $level
  reset

  * vdd alone; the reference keeps its own supply
  alter @vdd[acmag] = 1
  alter @vsourcep[acmag] = 0
  alter @vsourcen[acmag] = 0
  ac dec 10 1k 10meg
  let differential = v(voutp) - v(voutn)
  let common = (v(voutp) + v(voutn)) / 2
  wrdata rejection_supply_{$level}.txt differential common

  * both inputs in phase
  alter @vdd[acmag] = 0
  alter @vsourcep[acmag] = 1
  alter @vsourcen[acmag] = 1
  ac dec 10 1k 10meg
  let differential = v(voutp) - v(voutn)
  let common = (v(voutp) + v(voutn)) / 2
  wrdata rejection_input_{$level}.txt differential common
end
.endc
.end
