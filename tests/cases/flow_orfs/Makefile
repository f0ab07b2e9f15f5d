# stands in for ORFS: copies the netlist named by NETLIST to where the flow writes its own
finish:
	mkdir -p $(WORK_HOME)/results/ihp-sg13g2/sequencer/base
	cp $(NETLIST) $(WORK_HOME)/results/ihp-sg13g2/sequencer/base/6_final.v
