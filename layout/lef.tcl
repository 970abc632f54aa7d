# LEF abstract of a drawn block

# Layers of the label texts 67/5 to 71/5, as Magic names them
set port_layers {locali metal1 metal2 metal3 metal4}

# Give a path as written, or relative to the working folder
proc relative {path} {
    set here [file normalize [pwd]]/
    set normal [file normalize $path]
    if {[string first $here $normal] == 0} {
        return [string range $normal [string length $here] end]
    }
    return $path
}

# List the labels of the edit cell as name and position
proc top_labels {} {
    select top cell
    select clear
    select area labels
    set labels [dict create]
    foreach name [setlabel text] position [setlabel box] {
        dict set labels "$name $position" [list $name [lrange $position 0 1]]
    }
    select clear
    return [dict values $labels]
}

# Turn every label of one port into a port of that index
proc make_port {name index labels} {
    global port_layers
    set found 0
    foreach label $labels {
        lassign $label text position
        if {$text ne $name} {
            continue
        }
        lassign $position x y
        box values $x $y [expr {$x + 1}] [expr {$y + 1}]
        select clear
        select area labels
        set selected [lindex [what -list] 1]
        select clear
        foreach item $selected {
            lassign $item text layer
            if {$text ne $name} {
                error "port $name: its label at ($x, $y) touches the label $text"
            }
            if {[lsearch -exact $port_layers $layer] < 0} {
                error "port $name: label on $layer, not on li1 or met1 to met4"
            }
        }
        select area labels
        port make $index
        select clear
        incr found
    }
    if {$found == 0} {
        error "port $name has no label in the top cell"
    }
}

# Read the pins that Magic wrote, each with its count of rectangles
proc lef_pins {text} {
    set pins [dict create]
    set pin ""
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            PIN {
                set pin [lindex $words 1]
                dict set pins $pin 0
            }
            RECT - POLYGON {
                if {$pin ne ""} {
                    dict incr pins $pin
                }
            }
            OBS {
                set pin ""
            }
            END {
                if {$pin ne "" && [lindex $words 1] eq $pin} {
                    set pin ""
                }
            }
        }
    }
    return $pins
}

proc main {} {
    global env

    # Read the inputs
    foreach variable {KARSUM_GDS KARSUM_CELL KARSUM_PORTS KARSUM_LEF} {
        if {![info exists env($variable)] || [string trim $env($variable)] eq ""} {
            error "give the GDS, the cell, its ports in order and the LEF path in KARSUM_GDS, KARSUM_CELL, KARSUM_PORTS and KARSUM_LEF"
        }
    }
    set gds $env(KARSUM_GDS)
    set cell $env(KARSUM_CELL)
    set ports [regexp -all -inline {\S+} $env(KARSUM_PORTS)]
    set output $env(KARSUM_LEF)
    set partial [file rootname $output].partial.lef
    file delete -force $output $partial
    if {![file isfile $gds]} {
        error "no GDS at $gds"
    }
    if {[llength [lsort -unique $ports]] != [llength $ports]} {
        error "a port is named twice in KARSUM_PORTS"
    }

    # Load the cell from the GDS
    gds read $gds
    if {[cellname list exists $cell] eq "0"} {
        error "$gds holds no cell $cell"
    }
    load $cell
    units internal
    snap internal
    select top cell
    property LEFclass BLOCK

    # Make the ports in the order given
    set labels [top_labels]
    set index 1
    foreach name $ports {
        make_port $name $index $labels
        incr index
    }

    # Write the abstract
    # Magic's default gives each pin all metal of its net and puts the rest under OBS.
    # -hide and -pinonly shrink a pin to the spot of its label, and -toplayer keeps only
    # the net's highest layer. -nomaster leaves out the wells, which are no routing
    # layers and which Magic derives, the p-well 5 nm past the drawn taps.
    file mkdir [file dirname $output]
    select clear
    lef write $partial -nomaster
    if {![file isfile $partial]} {
        error "Magic wrote no LEF"
    }
    set handle [open $partial r]
    set text [read $handle]
    close $handle
    file delete $partial

    # Check that every port, and nothing else, came out as a pin with metal
    set pins [lef_pins $text]
    if {[dict keys $pins] ne $ports} {
        error "Magic wrote the pins [dict keys $pins], not the ports $ports"
    }
    dict for {name count} $pins {
        if {$count == 0} {
            error "pin $name has no metal"
        }
    }

    # Write the LEF under its generator line
    set command [format {KARSUM_GDS=%s KARSUM_CELL=%s KARSUM_PORTS="%s" KARSUM_LEF=%s magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lef.tcl} \
        [relative $gds] $cell [join $ports] [relative $output]]
    set handle [open $output w]
    fconfigure $handle -translation lf
    puts $handle "# Generated by layout/lef.tcl, do not edit: $command"
    puts -nonewline $handle $text
    close $handle
    puts "lef: wrote $output with [llength $ports] pins"
}

# Exit with an error status and no LEF, which Magic alone would not give
if {[catch {main} problem]} {
    puts stderr "lef: $problem"
    if {[info exists env(KARSUM_LEF)]} {
        file delete -force $env(KARSUM_LEF) [file rootname $env(KARSUM_LEF)].partial.lef
    }
    exit 1
}
quit -noprompt
