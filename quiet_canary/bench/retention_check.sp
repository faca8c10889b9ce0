* Retention check: DC transfer curves of a slave latch in standby
${header}
.include ${netlist}

* SUPPLY AND SWEPT SHARE OF IT
vsupply vdd 0 ${vdd}
vshare share 0 0
bforced forced 0 v=v(vdd)*v(share)

* STANDBY INPUTS
vclk clk 0 0
breset_n reset_n 0 v=v(vdd)
bd d 0 v=v(vdd)*${data}

* FORWARD: NODE FORCED, NODE_N READ
${forward}

* BACKWARD: NODE_N FORCED, NODE READ
${backward}

.option ${options}
.control
dc vshare 0 1 ${share_step} vsupply ${lowest} ${highest} ${supply_step}
set wr_singlescale
wrdata curves.txt v(vdd) v(forward_out) v(backward_out)
.endc
.end
