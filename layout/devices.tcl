# Device cells of a sized circuit

package require json

# Round to the manufacturing grid in nanometres
proc grid_nm {microns} {
    return [expr {5 * round($microns * 200.0)}]
}

# Draw one generator cell and write its GDS
proc draw_cell {name generator parameters folder} {
    load $name -silent
    box values 0 0 0 0
    set merged [dict merge [sky130::sky130_fd_pr__${generator}_defaults] $parameters]
    sky130::sky130_fd_pr__${generator}_draw $merged
    gds write [file join $folder $name.gds]
    puts "devices: wrote $name"
}

proc main {argv} {
    global env

    # Read the circuit and the output folder
    set script_index [lsearch -glob $argv *devices.tcl]
    set arguments [lrange $argv [expr {$script_index + 1}] end]
    if {[llength $arguments] >= 2} {
        lassign $arguments circuit_path output_folder
    } elseif {[info exists env(KARSUM_SIZED)] && [info exists env(KARSUM_DEVICES)]} {
        set circuit_path $env(KARSUM_SIZED)
        set output_folder $env(KARSUM_DEVICES)
    } else {
        error "give the sized JSON and the output folder as arguments or in KARSUM_SIZED and KARSUM_DEVICES"
    }
    set handle [open $circuit_path r]
    set circuit [json::json2dict [read $handle]]
    close $handle
    file mkdir $output_folder

    # Draw every distinct finger with its guard ring
    # Each finger is its own device with the gate contact on top only, so the
    # placer can bring source and drain out below without crossing the gate.
    set drawn {}
    foreach transistor [dict get $circuit transistors] {
        set model [dict get $transistor model]
        set fingers [dict get $transistor nf]
        set finger_width [expr {[grid_nm [expr {double([dict get $transistor w]) / $fingers}]] / 1000.0}]
        set length [expr {[grid_nm [dict get $transistor l]] / 1000.0}]
        set defaults [sky130::sky130_fd_pr__${model}_defaults]
        if {$finger_width < [dict get $defaults wmin] || $length < [dict get $defaults lmin]} {
            error "[dict get $transistor name]: finger $finger_width um by $length um is below the kit's minimum"
        }
        set name [format "%s_w%d_l%d" $model [grid_nm $finger_width] [grid_nm $length]]
        if {[lsearch -exact $drawn $name] >= 0} {
            continue
        }
        lappend drawn $name
        draw_cell $name $model \
            [dict create w $finger_width l $length nf 1 m 1 guard 1 topc 1 botc 0] \
            $output_folder
    }

    # Draw the unit capacitor, and every capacitor sized by its own plate
    set unit [dict get $circuit unit_capacitor]
    set name [format "%s_w%d_l%d" [dict get $unit model] \
        [grid_nm [dict get $unit w]] [grid_nm [dict get $unit l]]]
    draw_cell $name [dict get $unit model] \
        [dict create w [dict get $unit w] l [dict get $unit l] nx 1 ny 1] $output_folder
    foreach capacitor [dict get $circuit capacitors] {
        if {![dict exists $capacitor w] || [dict get $capacitor w] == 0} {
            continue
        }
        set name [format "%s_w%d_l%d" [dict get $capacitor model] \
            [grid_nm [dict get $capacitor w]] [grid_nm [dict get $capacitor l]]]
        draw_cell $name [dict get $capacitor model] \
            [dict create w [dict get $capacitor w] l [dict get $capacitor l] nx 1 ny 1] $output_folder
    }

    # Draw each poly resistor with the kit generator of its width
    # The kit draws res_high_po only in fixed widths, each with its own generator.
    if {[dict exists $circuit resistors]} {
        foreach resistor [dict get $circuit resistors] {
            set width [dict get $resistor w]
            set generator [format "%s_%sp%02d" [dict get $resistor model] \
                [expr {int($width)}] [expr {round(($width - int($width)) * 100)}]]
            if {[info procs sky130::sky130_fd_pr__${generator}_draw] eq ""} {
                error "[dict get $resistor name]: the kit has no generator for [dict get $resistor model] $width um wide"
            }
            set name [format "%s_w%d_l%d" [dict get $resistor model] \
                [grid_nm $width] [grid_nm [dict get $resistor l]]]
            draw_cell $name $generator [dict create l [dict get $resistor l] guard 1] $output_folder
        }
    }
}

# Exit with an error status, which Magic does not give for a failed script
if {[catch {main $argv} problem]} {
    puts stderr "devices: $problem"
    exit 1
}
quit -noprompt
