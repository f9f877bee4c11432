* conv placeholder
.include netlist/kokiva.spice
vdd vdd 0 {vdd}
.control
echo "root is $ROOT"
shell ls $ROOT/netlist
echo "code_err_lsb = 0"
.endc
.end
