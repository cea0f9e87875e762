* Final value of the start-up run, appended by tools/final_value.py to the run's own netlist
.control
set num_threads=1

* The bridges hold the select lines at +16 whatever the digital state, because an operating point
* that needs ngspice's transient fallback loses the XSPICE sources' first events. With CLK low the
* driver latches follow. altermod takes one parameter a line.
altermod pos_bridge out_low=$&logic_level
altermod pos_bridge out_high=$&logic_level
altermod pos_bridge out_undef=$&logic_level
altermod neg_bridge out_low=0
altermod neg_bridge out_high=0
altermod neg_bridge out_undef=0

op
let final_dm = v(OUTP) - v(OUTN)
echo "final = $&final_dm" > final.txt
.endc
