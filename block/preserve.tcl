# keep the netlist as written

# The chain netlist is written later from this Verilog and the routed block's parasitics, so no
# net may be buffered or split on the way. The flag is kept in the odb. Instances are not flagged,
# because OpenROAD leaves do-not-touch instances out when it connects VDD and VSS.
set_dont_touch [get_nets *]
