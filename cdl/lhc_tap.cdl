* lhc_tap: no devices; the supply ports only ({supply_ports}: VDD VSS, or VDD VDDL VSS in
* the VDDL domain). LVS still checks that the rails are separate nets with their pins.
.SUBCKT {name} {supply_ports}
.ENDS
