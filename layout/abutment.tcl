file mkdir build/layout
cd build/layout
file delete -force abutment.mag

# the delta-Vth block to the right of the self-bias block, mirror wells touching
load lizbrow_self_bias
set edge [property abutment_edge_um]
load abutment -silent
box values 0 0 0 0
getcell lizbrow_self_bias child 0 0 parent 0 0
getcell lizbrow_delta_vth child 0 0 parent ${edge}um 0

select top cell
drc style drc(full)
drc check
drc catchup
puts "abutment drc count: [drc list count total]"
puts [drc listall why]
save abutment
quit -noprompt
