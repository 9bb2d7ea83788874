# The LEF abstract of dh_macro or dh_macro128, written by Magic from the macro's GDS: its size, each
# port labelled in the top cell as a pin on its own metal with its direction, and every other shape
# as an obstruction (-hide: each metal layer is obstructed over the whole macro except at the pins).
# The cell is the one the GDS file is named after; ROWS (8 or 16, default 8) is its count of TRIG
# and WL_EN pins. Run by `make layout` with GDS, LEF and ROWS in the environment:
#   magic -dnull -noconsole -rcfile <the kit's magicrc> layout/dh_macro_lef.tcl
set cell [file rootname [file tail $::env(GDS)]]
set rows [expr {[info exists ::env(ROWS)] ? $::env(ROWS) : 8}]
gds read $::env(GDS)
load $cell
select top cell
port makeall
port VDD use power
port VDD class inout
port VSS use ground
port VSS class inout
for {set i 0} {$i < 8} {incr i} {
    port Q$i class output
}
for {set i 0} {$i < $rows} {incr i} {
    port TRIG$i class input
    port WL_EN$i class input
}
foreach name {SKL_EN SKR_EN BLPRE_N SAE} {
    port $name class input
}
lef write $::env(LEF) -hide
quit -noprompt
