# ----------------------------------------------------------------------------
# tgen_core.tcl  Magic script that draws the temperature-term core
# ----------------------------------------------------------------------------
# Run by make from the project root. Sizes and nets come from the joined
# schematic build/layout/tgen_core.spice at run time.

set root   [pwd]
set out    $root/build/layout
set top    tgen_core

# ============================================================================
# Placement
# ============================================================================
# Rows from the bottom up, each a list of flattened device names from left to
# right. {dummy npn} is an npn13G2 unit and {dummy rppd W L B} an rppd, each
# with every terminal on VSS. Every device of the schematic must appear once,
# or a device with m units once for each unit. Rows start at the riser spine
# rather than being centred, which cut the wiring capacitance from 13.3 pF to
# 10.9 pF.

set rows {
    {pmos_switch {
        xsensor/XM20 xsensor/XM21 xsensor/XM22 xsensor/XM23 xsensor/XM24
        xsquarer/XM6 xsquarer/XM7 xmultiplier/XM6 xmultiplier/XM7
        xsensor/XMD5 xsensor/XMD4 xsensor/XMD3 xsensor/XMD2 xsensor/XMD1 xsensor/XMD0
        xsensor/XM3 xsensor/XM4 xsensor/XM11 xsensor/XM12 xsquarer/XM8 xsquarer/XM9
        xsquarer/XMF1 xsquarer/XMF2 xmultiplier/XMF1 xmultiplier/XMF2
        xquartic/XM6 xquartic/XM7 xquartic/XMS1 xquartic/XML1 xquartic/XML2 xquartic/XML5
        xsquarer/XMS1 xsquarer/XMS2 xquartic/XMF1 xquartic/XMF2
    }}
    {pmos_quartic {
        xquartic/XMP3 xquartic/XMP3C xquartic/XMP2 xquartic/XMP2C
        xquartic/XMP1 xquartic/XMP1C
        xquartic/XMP4 xquartic/XMP4C xquartic/XMP5 xquartic/XMP5C
        xmultiplier/XMP6 xmultiplier/XMP6C xmultiplier/XMP7 xmultiplier/XMP7C
        xsquarer/XMP9 xsquarer/XMP9C xsquarer/XMP10 xsquarer/XMP10C
    }}
    {pmos_multiplier {
        xmultiplier/XMP3 xmultiplier/XMP3C xmultiplier/XMP2 xmultiplier/XMP2C
        xmultiplier/XMP1 xmultiplier/XMP1C
        xmultiplier/XMP4 xmultiplier/XMP4C xmultiplier/XMP5 xmultiplier/XMP5C
    }}
    {pmos_squarer {
        xsquarer/XMP4 xsquarer/XMP4C xsquarer/XMP2 xsquarer/XMP2C
        xsquarer/XMP3 xsquarer/XMP3C xsquarer/XMP5 xsquarer/XMP5C
        xsquarer/XMP1 xsquarer/XMP1C
        xsquarer/XMP8 xsquarer/XMP8C xsquarer/XMP6 xsquarer/XMP6C
        xsquarer/XMP7 xsquarer/XMP7C
    }}
    {pmos_terms {
        xsensor/XMP9 xsensor/XMP9C xsensor/XMP8 xsensor/XMP8C
        xsensor/XMP10 xsensor/XMP10C xsensor/XMP13 xsensor/XMP13C
        xsensor/XMP11 xsensor/XMP11C xsensor/XMP12 xsensor/XMP12C
    }}
    {pmos_bias {
        xsensor/XMP1 xsensor/XMP1C xsensor/XMP2 xsensor/XMP2C
        xsensor/XMP0 xsensor/XMP0C xsensor/XMP3 xsensor/XMP3C
        xsensor/XMP4 xsensor/XMP4C xsensor/XMP4X xsensor/XMP4XC
        xsensor/XMP5 xsensor/XMP5C xsensor/XMP7 xsensor/XMP7C
    }}
    {pmos_core {
        xsensor/XMP14 xsensor/XMP14C xsensor/XMP6 xsensor/XMP6C
        xsensor/XMP6F xsensor/XMP6FC xsensor/XMP15 xsensor/XMP15C
    }}
    {npn_ring {
        {dummy npn} {dummy npn} {dummy npn} {dummy npn} {dummy npn} {dummy npn} {dummy npn} {dummy npn}
        {dummy npn} {dummy npn} {dummy npn} {dummy npn} {dummy npn} {dummy npn} {dummy npn} {dummy npn}
        {dummy npn} {dummy npn} {dummy npn} {dummy npn} {dummy npn} {dummy npn} {dummy npn} {dummy npn}
        {dummy npn} {dummy npn} {dummy npn} {dummy npn} {dummy npn} {dummy npn} {dummy npn} {dummy npn}
        {dummy npn} {dummy npn} {dummy npn} {dummy npn} {dummy npn} {dummy npn}
    }}
    {npn_quad {
        {dummy npn} xsquarer/XQ7a xsquarer/XQ5a xsquarer/XQ2a xsquarer/XQ4b xsquarer/XQ6b
        xsquarer/XQ1b xsquarer/XQ7c xsquarer/XQ5c xsquarer/XQ2c xsquarer/XQ4d xsquarer/XQ6d
        xsquarer/XQ1d xmultiplier/XQ1d xmultiplier/XQ6d xmultiplier/XQ4d xmultiplier/XQ2c xmultiplier/XQ5c
        xmultiplier/XQ7c xmultiplier/XQ1b xmultiplier/XQ6b xmultiplier/XQ4b xmultiplier/XQ2a xmultiplier/XQ5a
        xmultiplier/XQ7a xquartic/XQ7a xquartic/XQ5a xquartic/XQ2a xquartic/XQ4b xquartic/XQ6b
        xquartic/XQ1b xquartic/XQ7c xquartic/XQ5c xquartic/XQ2c xquartic/XQ4d xquartic/XQ6d
        xquartic/XQ1d {dummy npn}
    }}
    {npn_quad {
        {dummy npn} xsquarer/XQ4a xsquarer/XQ6a xsquarer/XQ1a xsquarer/XQ7b xsquarer/XQ5b
        xsquarer/XQ2b xsquarer/XQ4c xsquarer/XQ6c xsquarer/XQ1c xsquarer/XQ7d xsquarer/XQ5d
        xsquarer/XQ2d xmultiplier/XQ2d xmultiplier/XQ5d xmultiplier/XQ7d xmultiplier/XQ1c xmultiplier/XQ6c
        xmultiplier/XQ4c xmultiplier/XQ2b xmultiplier/XQ5b xmultiplier/XQ7b xmultiplier/XQ1a xmultiplier/XQ6a
        xmultiplier/XQ4a xquartic/XQ4a xquartic/XQ6a xquartic/XQ1a xquartic/XQ7b xquartic/XQ5b
        xquartic/XQ2b xquartic/XQ4c xquartic/XQ6c xquartic/XQ1c xquartic/XQ7d xquartic/XQ5d
        xquartic/XQ2d {dummy npn}
    }}
    {npn_ring {
        {dummy npn} {dummy npn} {dummy npn} {dummy npn} {dummy npn} {dummy npn} {dummy npn} {dummy npn}
        {dummy npn} {dummy npn} {dummy npn} {dummy npn} {dummy npn} {dummy npn} {dummy npn} {dummy npn}
        {dummy npn} {dummy npn} {dummy npn} {dummy npn} {dummy npn} {dummy npn} {dummy npn} {dummy npn}
        {dummy npn} {dummy npn} {dummy npn} {dummy npn} {dummy npn} {dummy npn} {dummy npn} {dummy npn}
        {dummy npn} {dummy npn} {dummy npn} {dummy npn} {dummy npn} {dummy npn}
    }}
    {npn_sensor {
        {dummy npn} xsensor/XQ2_01 xsensor/XQ2_02 xsensor/XQ2_03
        xsensor/XQ2_04 xsensor/XQ2_05 xsensor/XQ2_06 {dummy npn}
    }}
    {npn_sensor {
        {dummy npn} xsensor/XQ2_07 xsensor/XQ2_08 xsensor/XQ1a
        xsensor/XQ2_09 xsensor/XQ2_10 xsensor/XQ2_11 {dummy npn}
    }}
    {npn_sensor {
        {dummy npn} xsensor/XQ2_12 xsensor/XQ2_13 xsensor/XQ2_14
        xsensor/XQ2_15 xsensor/XQ1b xsensor/XQ2_16 {dummy npn}
    }}
    {npn_sensor {
        {dummy npn} xsensor/XQ2_17 xsensor/XQ1c xsensor/XQ2_18
        xsensor/XQ2_19 xsensor/XQ2_20 xsensor/XQ2_21 {dummy npn}
    }}
    {npn_sensor {
        {dummy npn} xsensor/XQ2_22 xsensor/XQ2_23 xsensor/XQ2_24
        xsensor/XQ1d xsensor/XQ2_25 xsensor/XQ2_26 {dummy npn}
    }}
    {npn_sensor {
        {dummy npn} xsensor/XQ2_27 xsensor/XQ2_28 xsensor/XQ2_29
        xsensor/XQ2_30 xsensor/XQ2_31 xsensor/XQ2_32 {dummy npn}
    }}
    {npn_ring {
        {dummy npn} {dummy npn} {dummy npn} {dummy npn}
        {dummy npn} {dummy npn} {dummy npn} {dummy npn}
    }}
    {nmos_mirror {
        xsensor/XMNP xsensor/XMNPC xsensor/XMN7 xsensor/XMN7C
        xsensor/XMN8 xsensor/XMN8C xsensor/XMNN xsensor/XMNNC
        xsensor/XMN11 xsensor/XMN11C xsensor/XMN0 xsensor/XMN0C
    }}
    {nmos_tail {
        xsquarer/XM2 xsquarer/XM3 xmultiplier/XM2 xmultiplier/XM3
        xsensor/XM40
    }}
    {nmos_quartic {
        xquartic/XMS2 xquartic/XMS3 xquartic/XM15 xquartic/XM16
        xquartic/XM2 xquartic/XM3 xquartic/XM4 xquartic/XM5
        xquartic/XM10 xquartic/XM11 xquartic/XM12 xquartic/XM8 xquartic/XM9
        xquartic/XM13 xquartic/XM14 xquartic/XML3 xquartic/XML4 xquartic/XML6
        xmultiplier/XMS1 xmultiplier/XMS2
    }}
    {nmos_cells {
        xsquarer/XM4 xsquarer/XM5 xmultiplier/XM4 xmultiplier/XM5
        xsquarer/XMN1 xsquarer/XMN1C xmultiplier/XMN1 xmultiplier/XMN1C
        xmultiplier/XMN2 xmultiplier/XMN2C
        xsensor/XMN6 xsensor/XMN6C xsensor/XMN6F xsensor/XMN6FC
        xsensor/XM7 xsensor/XM8 xsensor/XM9 xsensor/XM10 xsensor/XM1 xsensor/XM2
        xsensor/XM5 xsensor/XM6 xsensor/XM13 xsensor/XM15 xsensor/XM16
        xsensor/XM41 xsensor/XM42 xsensor/XM14 xsensor/XM14X
        xsensor/XMX1 xsensor/XMX0 xsensor/XMXT
    }}
    {nmos_switch {
        xsensor/XM30 xsensor/XM31 xsensor/XM32 xsensor/XM33 xsensor/XM33X
        xsensor/XM34 xsensor/XM35 xsensor/XM36 xsensor/XM37
        xsquarer/XM10 xsquarer/XM11 xsquarer/XM12
        xmultiplier/XM10 xmultiplier/XM11 xmultiplier/XM12
        xsensor/XMS5 xsensor/XMS4 xsensor/XMS3 xsensor/XMS2 xsensor/XMS1 xsensor/XMS0
        xsensor/XMX4 xsensor/XMX3 xsensor/XMX2
    }}
    {nmos_dac {
        xsensor/XMX5 xsensor/XMX4 xsensor/XMX5
    }}
    {sensor_zero {
        {dummy rppd 0.5 20 39} xsensor/XR4 xsensor/XR1 {dummy rppd 0.5 20 39}
        xsensor/XMNX xsensor/XMX5 xsensor/XMX5
    }}
    {resistors {
        {dummy rppd 0.5 20 23} xsensor/XR3 xsensor/XR3X {dummy rppd 0.5 20 23}
        {dummy rppd 0.5 20 6} xsquarer/XR1 xmultiplier/XR1 xquartic/XR1 {dummy rppd 0.5 20 6}
        {dummy rppd 0.5 20 2} xsensor/XR2 {dummy rppd 0.5 20 2}
        xsensor/XC1
    }}
}

# Nets labelled in the top cell besides the ports, for the benches' probes
set probes {xsensor/q2e xsensor/q1b}

# ============================================================================
# Drawing rules
# ============================================================================
# Straps run vertically on Metal2, tracks horizontally on Metal3 and risers
# between channels vertically on Metal4. Wide metal needs 0.24 um spacing.

set device_gap     1.2
set well_gap       3.5
set row_gap        1.0
set track_pitch    0.55
set track_width    0.3
set rail_width     1.2
set rail_space     0.45
set strap_width    0.2
set riser_pitch    0.55
set riser_clear    1.2
set riser_width    0.3
set supplies       {VSS VDDA}

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc paint_box {layer x1 y1 x2 y2} {
    box [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

# ============================================================================
# Schematic
# ============================================================================

proc read_spice {path} {
    set handle [open $path]
    set lines {}
    foreach line [split [read $handle] "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $handle
    set subckts [dict create]
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set name [lindex $words 1]
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] < 0} {lappend ports $word}
            }
            set elements {}
        } elseif {$first eq ".ends"} {
            dict set subckts $name [list $ports $elements]
        } elseif {[string index $first 0] ne "."} {
            lappend elements $words
        }
    }
    return $subckts
}

# Flat list of {name model nets params}, nets named as signoff names them
proc flatten {subckts cell prefix map} {
    set devices {}
    lassign [dict get $subckts $cell] ports elements
    foreach words $elements {
        set name [lindex $words 0]
        if {[string toupper [string index $name 0]] ne "X"} {
            error "$prefix$name is an ideal element, which has no layout"
        }
        set nodes {}
        set params [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                dict set params [string tolower $key] $value
            } else {
                lappend nodes $word
            }
        }
        set model [lindex $nodes end]
        set nets {}
        foreach node [lrange $nodes 0 end-1] {
            if {[dict exists $map $node]} {
                lappend nets [dict get $map $node]
            } else {
                lappend nets [string tolower $prefix]$node
            }
        }
        if {[dict exists $subckts $model]} {
            set inner [lindex [dict get $subckts $model] 0]
            set child [dict create]
            foreach port $inner net $nets {dict set child $port $net}
            lappend devices {*}[flatten $subckts $model $prefix$name/ $child]
        } else {
            lappend devices [list $prefix$name $model $nets $params]
        }
    }
    return $devices
}

proc micron {value} {
    if {[regexp {^([0-9.eE+-]+)u$} $value -> number]} {return $number}
    return [expr {$value * 1e6}]
}

set subckts [read_spice $out/$top.spice]
set top_ports {}
foreach port [lindex [dict get $subckts $top] 0] {
    lappend top_ports $port
}
set port_map [dict create]
foreach port $top_ports {dict set port_map $port $port}
set schematic [dict create]
foreach device [flatten $subckts $top "" $port_map] {
    dict set schematic [lindex $device 0] [lrange $device 1 end]
}

# ============================================================================
# Table against schematic
# ============================================================================

proc unit_count {schematic name} {
    set params [lindex [dict get $schematic $name] 2]
    return [expr {[dict exists $params m] ? [dict get $params m] : 1}]
}

set placed [dict create]
foreach row $rows {
    foreach entry [lindex $row 1] {
        if {[lindex $entry 0] eq "dummy"} continue
        if {![dict exists $schematic $entry]} {
            error "placement names $entry, which the schematic does not hold"
        }
        dict incr placed $entry
    }
}
foreach name [dict keys $schematic] {
    if {![dict exists $placed $name]} {
        error "schematic device $name has no place in the table"
    }
    set count [dict get $placed $name]
    if {$count != 1 && $count != [unit_count $schematic $name]} {
        error "placement names $name $count times for [unit_count $schematic $name] units"
    }
}

# ============================================================================
# Device cells
# ============================================================================
# MOS devices come from Magic's own generator with a guard ring and bottom
# gate contacts. npn13G2, rppd and cap_cmim come from the kit's GDS and IHP's
# PCells through pcells.py, read with 'gds readonly true' so that their layers
# reach the GDS unchanged.

# The generator rounds a finger width to 10 nm, which would lose a trimmed
# total width. Such a device is drawn as two cells side by side, the last
# finger taking the remainder, and LVS merges them again.
proc mos_parts {params} {
    set fingers [dict get $params ng]
    set total [micron [dict get $params w]]
    set width [expr {round($total / $fingers * 100.0) / 100.0}]
    if {abs($width * $fingers - $total) < 1e-6 || $fingers == 1} {
        return [list [list $fingers $width]]
    }
    return [list [list [expr {$fingers - 1}] $width] \
        [list 1 [expr {round(($total - ($fingers - 1) * $width) * 100.0) / 100.0}]]]
}

# Cells of one device, a MOS device possibly in two parts
proc cell_key {kind model params} {
    switch $kind {
        mos {
            set cells {}
            foreach part [mos_parts $params] {
                lassign $part fingers width
                lappend cells [format "%s_w%g_l%g_nf%d" $model $width [micron [dict get $params l]] $fingers]
            }
            return $cells
        }
        npn {return npn_unit}
        rppd {
            return [format "rppd_w%g_l%g_b%d" [micron [dict get $params w]] \
                [micron [dict get $params l]] [dict get $params b]]
        }
        cmim {
            return [format "cmim_w%g_l%g" [micron [dict get $params w]] [micron [dict get $params l]]]
        }
    }
}

proc kind_of {model} {
    switch -glob $model {
        sg13_hv_?mos {return mos}
        npn13G2      {return npn}
        rppd         {return rppd}
        cap_cmim     {return cmim}
    }
    error "no layout for model $model"
}

# Table entries as {kind cell pins}, pins as {PIN NET ...}, one for each unit
set entries [dict create]
set device_of [dict create]
set requests [dict create]
set placements {}
set serial 0
foreach row $rows {
    set names {}
    foreach entry [lindex $row 1] {
        if {[lindex $entry 0] eq "dummy"} {
            set name unit[incr serial]
            lappend names $name
            dict set device_of $name dummy
            if {[lindex $entry 1] eq "npn"} {
                dict set entries $name [list npn npn_dummy {D VSS}]
                dict set requests npn_dummy "npn dummy=1"
            } else {
                lassign [lrange $entry 2 4] width length bends
                set cell [format "rppd_w%g_l%g_b%d" $width $length $bends]
                dict set entries $name [list rppd $cell {1 VSS 2 VSS}]
                dict set requests $cell "rppd w=$width l=$length b=$bends"
            }
            continue
        }
        lassign [dict get $schematic $entry] model nets params
        set kind [kind_of $model]
        set cells [cell_key $kind $model $params]
        switch $kind {
            mos  {set pins [list D [lindex $nets 0] G [lindex $nets 1] S [lindex $nets 2] B [lindex $nets 3]]}
            npn  {set pins [list C [lindex $nets 0] B [lindex $nets 1] E [lindex $nets 2]]}
            rppd {set pins [list 1 [lindex $nets 0] 2 [lindex $nets 1]]}
            cmim {set pins [list 1 [lindex $nets 0] 2 [lindex $nets 1]]}
        }
        if {$kind eq "npn" && [lindex $nets 3] ne "VSS"} {error "$entry has its substrate off VSS"}
        if {$kind eq "rppd" && [lindex $nets 2] ne "VSS"} {error "$entry has its body off VSS"}
        set copies [expr {[dict get $placed $entry] == 1 ? [unit_count $schematic $entry] : 1}]
        for {set copy 0} {$copy < $copies} {incr copy} {
            foreach cell $cells {
                set name unit[incr serial]
                lappend names $name
                dict set device_of $name $entry
                dict set entries $name [list $kind $cell $pins]
            }
        }
        set cell [lindex $cells 0]
        switch $kind {
            npn  {dict set requests $cell "npn dummy=0"}
            rppd {dict set requests $cell [format "rppd w=%g l=%g b=%d" [micron [dict get $params w]] \
                      [micron [dict get $params l]] [dict get $params b]]}
            cmim {dict set requests $cell [format "cmim w=%g l=%g" [micron [dict get $params w]] \
                      [micron [dict get $params l]]]}
            mos  {
                foreach cell $cells part [mos_parts $params] {
                    dict set requests $cell [list $model {*}$part [micron [dict get $params l]]]
                }
            }
        }
    }
    lappend placements [list [lindex $row 0] $names]
}

# PCells
set handle [open $out/pcells.txt w]
dict for {cell request} $requests {
    if {![string match sg13_* [lindex $request 0]]} {puts $handle "$cell $request"}
}
close $handle
set env(KLAYOUT_PATH) $env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
exec klayout -zz -rd request=$out/pcells.txt -rd gds=$out/pcells.gds -rd tcl=$out/pcells.tcl \
    -r $root/layout/pcells.py >@ stdout 2>@ stderr
source $out/pcells.tcl
gds readonly true
gds read $out/pcells.gds

# MOS, with pins read back from the generated cells' labels
cd $out
load scratch
set scale [cif scale out]
set mos_cell [dict create]
dict for {cell request} $requests {
    if {![string match sg13_* [lindex $request 0]]} continue
    lassign $request model fingers width length
    set before [cellname list children scratch]
    box 0 0 0 0
    # diff_gate_space moves the guard ring 0.2 um further from the gate on
    # both sides. At the default the ring's pSD lies 0.22 um from a
    # thick-oxide gate, where pSD.i1 and pSD.j1 ask for 0.40 um.
    magic::gencell sg13g2::$model ${cell}_gen w $width l $length nf $fingers m 1 \
        guard 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0 \
        diff_gate_space 0.27
    set made [lindex [lmap child [cellname list children scratch] {
        expr {$child in $before ? [continue] : $child}}] 0]
    writeall force $made
    set handle [open $made.mag]
    set pins {}
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^rlabel \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> x1 y1 x2 y2 text]} {
            lappend pins $text [list m1 [snap [expr {($x1 + $x2) / 2.0 * $scale}]] \
                [snap [expr {($y1 + $y2) / 2.0 * $scale}]]]
        }
    }
    close $handle
    set pcell($cell) $pins
    dict set mos_cell $cell $made
}

# Cell outlines, in each cell's own um
set outline [dict create]
foreach cell [dict keys $requests] {
    set name [expr {[dict exists $mos_cell $cell] ? [dict get $mos_cell $cell] : $cell}]
    select clear
    getcell $name child 0 0 parent 0 0
    dict set outline $cell [box values]
    delete
}

# ============================================================================
# Top cell
# ============================================================================

load $top
select top cell

# ============================================================================
# Pins and straps per row
# ============================================================================
# Every device pin becomes a strap point {x y net layer kind}. A MOS device gets a
# strap on each source and drain stripe, on each gate contact and on its guard
# ring left of the first stripe.

proc strap_points {kind cell pins origin_x origin_y} {
    global pcell
    set points {}
    set nets [dict create {*}$pins]
    if {$kind eq "mos"} {
        # The generator leaves the last stripe of an even finger count
        # unlabelled. The stripes are symmetric about the cell's origin and
        # alternate from a drain on the left.
        set stripes {}
        foreach {label place} $pcell($cell) {
            lassign $place layer x y
            switch [string index $label 0] {
                B {set ring_y $y}
                G {lappend points [list [expr {$origin_x + $x}] [expr {$origin_y + $y}] \
                       [dict get $nets G] $layer gate]}
                default {
                    set stripe_y $y
                    lappend stripes $x [expr {-$x}]
                }
            }
        }
        set stripes [lsort -real -unique $stripes]
        foreach x $stripes {
            set letter [expr {[lsearch $stripes $x] % 2 ? "S" : "D"}]
            lappend points [list [expr {$origin_x + $x}] [expr {$origin_y + $stripe_y}] \
                [dict get $nets $letter] m1 stripe]
        }
        lappend points [list [expr {$origin_x + [lindex $stripes 0] - 0.46}] \
            [expr {$origin_y + $ring_y}] [dict get $nets B] m1 ring]
    } else {
        foreach {label place} $pcell($cell) {
            lassign $place layer x y
            lappend points [list [expr {$origin_x + $x}] [expr {$origin_y + $y}] \
                [dict get $nets $label] $layer pad]
        }
    }
    return $points
}

# ============================================================================
# Floorplan
# ============================================================================
# Each row sits above its own routing channel. The channel holds one track for
# every net that the row straps down to, with VSS as the bottom rail and VDDA
# as the top one. A net in several channels joins them on a Metal4 riser in the
# spine left of the rows.

set all_nets {}
set row_points {}
set row_nets {}
foreach placement $placements {
    lassign $placement label names
    set points {}
    set x 0.0
    set well {}
    foreach name $names {
        lassign [dict get $entries $name] kind cell pins
        lassign [dict get $outline $cell] x1 y1 x2 y2
        # The generator's NWell reaches past the cell outline, so neighbouring
        # PMOS wells merge. A well on another net is set apart by NW.b1.
        set body [expr {[string match sg13_hv_pmos* $cell] ? [dict get $pins B] : ""}]
        if {$body ne "" && $well ne "" && $body ne $well} {
            set x [expr {$x + $well_gap - $device_gap}]
        }
        set well $body
        set origin_x [expr {$x - $x1}]
        lappend points [list $name $kind $cell $pins $origin_x $y1 $y2]
        set x [expr {$x + ($x2 - $x1) + $device_gap}]
    }
    set nets {}
    foreach point $points {
        foreach {pin net} [lindex $point 3] {
            if {$net ni $nets} {lappend nets $net}
            if {$net ni $all_nets} {lappend all_nets $net}
        }
    }
    lappend row_points $points
    lappend row_nets $nets
    puts [format "row %-12s %3d devices %7.1f um wide" $label [llength $names] $x]
}

# Channel tracks, bottom up
set y 0.0
set channels {}
set row_bases {}
foreach points $row_points nets $row_nets {
    set order [list VSS {*}[lsort [lmap net $nets {expr {$net in $supplies ? [continue] : $net}}]] VDDA]
    set channel [dict create]
    set previous VSS
    foreach net $order {
        if {$net ni $nets} continue
        set width [expr {$net in $supplies ? $rail_width : $track_width}]
        set space [expr {$net in $supplies || $previous in $supplies ? $rail_space : $track_pitch - $track_width}]
        set center [snap [expr {$y + $space + $width / 2.0}]]
        dict set channel $net [list $center $width]
        set y [expr {$center + $width / 2.0}]
        set previous $net
    }
    set y_row [snap [expr {$y + $row_gap}]]
    set height 0.0
    foreach point $points {
        lassign $point name kind cell pins origin_x y1 y2
        set height [expr {max($height, $y2 - $y1)}]
    }
    lappend channels $channel
    lappend row_bases $y_row
    set y [expr {$y_row + $height + $row_gap}]
}

# Risers in the spine left of the rows, one for each net that more than one
# channel needs. Nets whose spans do not overlap share a column.
set spans {}
foreach net $all_nets {
    set centers {}
    foreach channel $channels {
        if {[dict exists $channel $net]} {lappend centers [lindex [dict get $channel $net] 0]}
    }
    if {[llength $centers] < 2 || $net in $supplies} continue
    lappend spans [list $net [tcl::mathfunc::min {*}$centers] [tcl::mathfunc::max {*}$centers]]
}
set riser_x [dict create]
set spine 0.0
foreach net $supplies {
    dict set riser_x $net [expr {$spine + $rail_width / 2.0}]
    set spine [expr {$spine + $rail_width + $riser_pitch - $riser_width}]
}
set column_tops {}
foreach span [lsort -real -index 1 $spans] {
    lassign $span net low high
    set column 0
    while {$column < [llength $column_tops] && [lindex $column_tops $column] > $low - $riser_clear} {
        incr column
    }
    if {$column == [llength $column_tops]} {lappend column_tops $high} else {lset column_tops $column $high}
    dict set riser_x $net [expr {$spine + $column * $riser_pitch + $riser_width / 2.0}]
}
set spine [expr {$spine + [llength $column_tops] * $riser_pitch}]
set x_rows [snap [expr {$spine + 3.0}]]

# Rows
set tracks {}
set instances {}
set row_index 0
foreach points $row_points channel $channels y_row $row_bases {
    set placed_points {}
    foreach point $points {
        lassign $point name kind cell pins origin_x y1 y2
        set origin_x [snap [expr {$x_rows + $origin_x}]]
        set origin_y [snap [expr {$y_row - $y1}]]
        lappend instances [list $name $kind $cell $origin_x $origin_y $row_index]
        lappend placed_points {*}[strap_points $kind $cell $pins $origin_x $origin_y]
    }
    lappend tracks [list $channel $placed_points]
    incr row_index
}

# ============================================================================
# Devices
# ============================================================================

foreach instance $instances {
    lassign $instance name kind cell origin_x origin_y
    set made [expr {[dict exists $mos_cell $cell] ? [dict get $mos_cell $cell] : $cell}]
    getcell $made child 0 0 parent $origin_x $origin_y
}

# Device outlines by row, in um, for the labels of the picture
set handle [open $out/$top.places w]
foreach instance $instances {
    lassign $instance name kind cell origin_x origin_y row
    lassign [dict get $outline $cell] x1 y1 x2 y2
    puts $handle [format "%d %s %.3f %.3f %.3f %.3f" $row [dict get $device_of $name] \
        [expr {$origin_x + $x1}] [expr {$origin_y + $y1}] [expr {$origin_x + $x2}] [expr {$origin_y + $y2}]]
}
close $handle

# ============================================================================
# Straps, tracks and risers
# ============================================================================

proc via1 {x y kind} {
    # A gate contact and a guard ring are thinner than a via, so the pad is
    # wide across. It reaches down past the gate contact to give a short
    # gate's Metal1 its minimum area (M1.d).
    if {$kind in {gate ring}} {
        paint_box m1 [expr {$x - 0.145}] [expr {$y - 0.2}] [expr {$x + 0.145}] [expr {$y + 0.105}]
    } else {
        paint_box m1 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    }
    paint_box via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via2 {x y} {
    paint_box via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via3 {x y} {
    paint_box via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

set track_span [dict create]
foreach entry $tracks {
    lassign $entry channel points
    set span [dict create]
    foreach point $points {
        lassign $point x y net layer kind
        lassign [dict get $channel $net] track width
        set half [expr {$strap_width / 2.0}]
        paint_box m2 [expr {$x - $half}] [expr {$track - $width / 2.0}] [expr {$x + $half}] [expr {$y + 0.15}]
        if {$layer eq "m1"} {via1 $x $y $kind}
        via2 $x $track
        if {[dict exists $span $net]} {
            lassign [dict get $span $net] low high
            dict set span $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set span $net [list $x $x]
        }
    }
    dict for {net range} $span {
        lassign [dict get $channel $net] track width
        lassign $range low high
        if {[dict exists $riser_x $net]} {
            set low [expr {min($low, [dict get $riser_x $net])}]
            via3 [dict get $riser_x $net] $track
        }
        paint_box m3 [expr {$low - 0.4}] [expr {$track - $width / 2.0}] [expr {$high + 0.4}] [expr {$track + $width / 2.0}]
        dict lappend track_span $net [list $track $width $low $high]
    }
}

dict for {net x} $riser_x {
    set low {}
    set high {}
    foreach track [dict get $track_span $net] {
        set center [lindex $track 0]
        if {$low eq "" || $center < $low} {set low $center}
        if {$high eq "" || $center > $high} {set high $center}
    }
    set width [expr {$net in $supplies ? $rail_width : $riser_width}]
    paint_box m4 [expr {$x - $width / 2.0}] [expr {$low - 0.4}] [expr {$x + $width / 2.0}] [expr {$high + 0.4}]
}

# ============================================================================
# Labels
# ============================================================================

foreach net [concat $top_ports $probes] {
    if {![dict exists $track_span $net]} {error "$net has no track to label"}
    lassign [lindex [dict get $track_span $net] 0] center width low high
    box [snap [expr {$low - 0.3}]] [snap [expr {$center - $width / 2.0}]] \
        [snap [expr {$low + 0.3}]] [snap [expr {$center + $width / 2.0}]]
    label $net c m3
}

# ============================================================================
# Output
# ============================================================================

select top cell
set bounds [box values]
puts [format "tgen_core: %d devices, %.1f um x %.1f um" [llength $instances] \
    [expr {[lindex $bounds 2] - [lindex $bounds 0]}] [expr {[lindex $bounds 3] - [lindex $bounds 1]}]]
gds write $out/$top.gds
quit -noprompt
