# The LEF abstract of dh_macro, written by Magic from the macro's GDS: its size, each port
# labelled in the top cell as a pin on its own metal with its direction, and every other shape as
# an obstruction (-hide: each metal layer is obstructed over the whole macro except at the pins).
# Run by `make layout` with GDS and LEF in the environment:
#   magic -dnull -noconsole -rcfile <the kit's magicrc> layout/dh_macro_lef.tcl
gds read $::env(GDS)
load dh_macro
select top cell
port makeall
port VDD use power
port VDD class inout
port VSS use ground
port VSS class inout
for {set i 0} {$i < 8} {incr i} {
    port Q$i class output
    port TRIG$i class input
    port WL_EN$i class input
}
foreach name {SKL_EN SKR_EN BLPRE_N SAE} {
    port $name class input
}
lef write $::env(LEF) -hide
quit -noprompt
