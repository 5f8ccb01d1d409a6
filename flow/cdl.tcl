# The routed engine's netlist as the layout's schematic, from the database that wrote the GDS
read_db $::env(RESULTS)/6_final.odb
write_cdl -masters $::env(FLOW_HOME)/platforms/ihp-sg13g2/cdl/sg13g2_stdcell.cdl $::env(CDL)
