# lef write on the macro's GDS: pins from the labels on the pin datatypes, and one obstruction over the whole
# outline on every metal, so that no route or fill of the level above enters the macro
if {[catch {
    set gds $::env(MACRO_GDS)
    set lef $::env(MACRO_LEF)
    gds read $gds
    if {[lsearch [cellname list allcells] pga] < 0} { error "$gds holds no cell pga" }
    load pga
    snap internal
    select top cell
    property OBS_BBOX [box values]

    # directions and uses, as the symbol and the verilog stub give them
    foreach {name class use} {
        vinp input analog  vinn input analog  voutp output analog  voutn output analog
        vcm input analog  iref input analog  range input signal  ena input signal
        vdd inout power  vss inout ground
    } {
        port $name class $class
        port $name use $use
    }
    lef write $lef -hide
} problem]} {
    puts stderr "lef: $problem"
    exit 1
}
quit -noprompt
