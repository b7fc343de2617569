set cell $::env(LEF_CELL)
set gds $::env(LEF_GDS)
set spice $::env(LEF_SPICE)
set site $::env(LEF_SITE)
set output $::env(LEF_OUT)

if {![file exists $gds]} {
    puts stderr "lefgen: layout $gds is missing"
    exit 1
}
if {![file exists $spice]} {
    puts stderr "lefgen: schematic $spice is missing"
    exit 1
}

# READ
gds readonly true
gds read $gds
if {[lsearch [cellname list allcells] $cell] < 0} {
    puts stderr "lefgen: $gds has no cell $cell"
    exit 1
}
load $cell
select top cell

# PORTS IN SCHEMATIC ORDER
readspice $spice
set outputs {}
set file [open $spice]
foreach line [split [read $file] "\n"] {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name ports] && $name eq $cell} {
        set order $ports
    }
}
close $file
if {![info exists order]} {
    puts stderr "lefgen: $spice has no .subckt $cell"
    exit 1
}
foreach name $order {
    if {[catch {goto $name}]} {
        puts stderr "lefgen: $cell has no label for port $name"
        exit 1
    }
    switch -- $name {
        VDD {port use power; port class inout}
        VSS {port use ground; port class inout}
        X - Y - Q {port use signal; port class output}
        default {port use signal; port class input}
    }
}

# ABSTRACT
# -nomaster leaves GatPoly out of PORT and OBS, so that routing sees Metal1 alone, as in the kit's LEF.
property LEFclass CORE
property LEFsite $site
property LEFsymmetry "X Y"
lef write $output -nomaster
quit -noprompt
