# Cells of the finished calibration logic, by master

read_db $::env(FLOW_ODB)
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]

set unplaced 0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set name [$master getName]
    if { ![info exists count($name)] } {
        set count($name) 0
        set type($name) [$master getType]
        set area($name) [expr { double([$master getWidth]) * [$master getHeight] / $micron / $micron }]
    }
    incr count($name)
    if { ![$inst isPlaced] } {
        incr unplaced
    }
}

set file [open $::env(FLOW_REPORT) w]
puts $file "unplaced $unplaced"
puts $file "master type count cell_area_um2"
foreach name [lsort [array names count]] {
    puts $file [format "%s %s %d %.4f" $name $type($name) $count($name) $area($name)]
}
close $file
