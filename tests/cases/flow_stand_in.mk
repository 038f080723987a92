# Stand-in for the ORFS Makefile in the flow script's tests

RUN := $(WORK_HOME)/reports/ihp-sg13g2/lonket_sequencer/base
LOGS := $(WORK_HOME)/logs/ihp-sg13g2/lonket_sequencer/base

# copy the named cases where a finished run leaves its report and metrics
finish:
	@echo "Running floorplan.tcl, stage 2_1_floorplan"
	@test "$(STAND_IN_STATUS)" = 0
	mkdir -p $(RUN) $(LOGS)
	test -z "$(STAND_IN_SLACK)" || cp $(STAND_IN_SLACK) $(RUN)/6_corner_slack.rpt
	test -z "$(STAND_IN_ROUTE)" || cp $(STAND_IN_ROUTE) $(LOGS)/5_2_route.json
