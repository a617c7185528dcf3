# ---------------------------------------------------------------------------
# section.tcl : short side-cut CS-CPW section for strip-shield extraction
# ---------------------------------------------------------------------------

# Geometry in um, mirrored about x = 0
set length       40
set half_spacing 2.5
set strip_width  11.46
set gap          37.46
set ground_width 30
set finger_width 0.5
set pitch        1.0
set cut_width    2
set via_inset    0.5

set strip_inner  $half_spacing
set strip_outer  [expr {$half_spacing + $strip_width}]
set ground_inner [expr {$strip_outer + $gap}]
set ground_outer [expr {$ground_inner + $ground_width}]
set cut_centre   [expr {$strip_outer + $gap / 2.0}]

units microns
drc off
load stripcap_section -silent

# Strips and grounds
proc bar {name x1 x2 length inset} {
    box values $x1 0 $x2 $length
    paint metal7
    paint metal6
    box values [expr {$x1 + $inset}] $inset [expr {$x2 - $inset}] [expr {$length - $inset}]
    paint via6
    box values [expr {($x1 + $x2) / 2.0 - 0.5}] [expr {$length / 2.0 - 0.5}] \
               [expr {($x1 + $x2) / 2.0 + 0.5}] [expr {$length / 2.0 + 0.5}]
    label $name c metal7
}

bar s1  -$strip_outer  -$strip_inner  $length $via_inset
bar s2   $strip_inner   $strip_outer  $length $via_inset
bar gnd -$ground_outer -$ground_inner $length $via_inset
bar gnd  $ground_inner  $ground_outer $length $via_inset

# Shield fingers
set offset [expr {($pitch - $finger_width) / 2.0}]
for {set k 0} {$k < $length} {incr k} {
    set y [expr {$k * $pitch + $offset}]
    box values -$ground_outer $y $ground_outer [expr {$y + $finger_width}]
    paint metal4
}

# Side cuts
foreach centre [list -$cut_centre $cut_centre] {
    box values [expr {$centre - $cut_width / 2.0}] 0 [expr {$centre + $cut_width / 2.0}] $length
    erase metal4
}

select top cell
gds write stripcap_section
puts "NILGAI DONE"
quit -noprompt
