# full drc of integ1, then a flat extraction to build/ext/integ1.spice

cd build/layout
load integ1
select top cell
expand
drc style drc(full)
drc check
drc catchup
puts "drc_errors = [drc list count total]"

# extract a flattened copy, so the netlist holds kit devices only
flatten integ1_flat
load integ1_flat
file mkdir ../ext
extract path ../ext
extract all
ext2spice lvs
ext2spice -p ../ext -o ../ext/integ1.spice integ1_flat
quit -noprompt
