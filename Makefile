# ----------------------------------------------------------------------------
# Makefile  library, tests, bench and sign-off targets
# ----------------------------------------------------------------------------
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

JOBS       ?= $(shell nproc)
BENCH_JOBS ?= 2 6
TCLSH      ?= tclsh
NGSPICE    ?= ngspice
NOHIT      := out/lib/edgestrike_tt_025C_1v80_nohit.lib
RCX        := out/lib/edgestrike_tt_025C_1v80_nohit_rcx.lib
WORSTQ     := out/lib/edgestrike_tt_025C_1v80_worst_q=10f_rcx.lib
CLASSES    := out/reports/classes_tt_025C_1v80_nohit.txt \
              out/reports/classes_tt_025C_1v80_nohit_rcx.txt \
              out/reports/classes_tt_025C_1v80_worst_q=10f_rcx.txt
STUDY      := out/reports/hitstudy_tt_025C_1v80.txt
SETU       := out/reports/setu_dfxtp_1_tt_025C_1v80_rcx.txt
CENTRE     := out/reports/worst_q_centre_tt_025C_1v80_worst_q=10f_rcx.txt
# Files of make nohit, make worst-q and make setu-full, built outside CI and
# committed with the hash of the method that made them, which make lib checks
# before it simulates
METHOD     := samples/measure/edgestrike_tt_025C_1v80_nohit.lib \
              samples/measure/edgestrike_tt_025C_1v80_nohit_rcx.lib \
              samples/measure/edgestrike_tt_025C_1v80_worst_q=10f_rcx.lib \
              samples/edgestrike_tt_025C_1v80_worst_q=10f_late.tcl \
              samples/edgestrike_tt_025C_1v80_worst_q=10f_late_kit.tcl \
              samples/worst_q_tt_025C_1v80_worst_q=10f_rcx.txt \
              samples/setu_full_dfxtp_1_tt_025C_1v80_rcx.txt
RESIZE     := out/reports/resize_dfxtp_1_tt_025C_1v80_rcx.txt
SETUFULL   := out/reports/setu_full_dfxtp_1_tt_025C_1v80_rcx.txt

.PHONY: lib test signoff signoff-plain signoff-rcx signoff-hit signoff-worst-q signoff-device bench resize nohit \
        worst-q worst-q-bench setu-full method samples clean tools

# ----------------------------------------------------------------------------
# Main targets
# ----------------------------------------------------------------------------
lib: tools method
	$(TCLSH) bin/edgestrike flows/nohit.tcl -kind plain -from samples/measure -jobs $(JOBS)
	$(TCLSH) bin/edgestrike flows/nohit.tcl -kind extracted -from samples/measure -jobs $(JOBS)
	$(TCLSH) bin/edgestrike flows/hitstudy.tcl -jobs $(JOBS)
	$(TCLSH) bin/edgestrike flows/ci_sample.tcl -jobs $(JOBS)

test: tools
	$(TCLSH) tests/all.tcl

# A written library with no cell is not signed off; flows/signoff.tcl runs
# its measurement run instead and says so
signoff: signoff-plain signoff-rcx signoff-hit signoff-worst-q signoff-device

signoff-plain: tools
	$(TCLSH) bin/edgestrike flows/signoff.tcl -config signoff/edgestrike.toml -library $(NOHIT) \
	    -rows build/measure/edgestrike.rows -prefix edgestrike-written:liberty: -jobs $(JOBS)

signoff-rcx: tools
	$(TCLSH) bin/edgestrike flows/signoff.tcl -config signoff/edgestrike_rcx.toml -library $(RCX) \
	    -rows build/measure/edgestrike_rcx.rows -prefix edgestrike_rcx-written:liberty: -jobs $(JOBS)

signoff-hit: tools
	$(TCLSH) bin/edgestrike flows/signoff.tcl -config signoff/edgestrike_hit.toml \
	    -rows build/measure/setu.rows -prefix setu: -jobs $(JOBS)

signoff-worst-q: tools
	$(TCLSH) bin/edgestrike flows/signoff.tcl -config signoff/edgestrike_worst_q.toml -library '$(WORSTQ)' \
	    -rows build/measure/edgestrike_worst_q.rows -prefix edgestrike_worst_q-written:liberty: -jobs $(JOBS)

signoff-device: tools
	$(TCLSH) bin/edgestrike flows/signoff.tcl -config signoff/edgestrike_device.toml -jobs $(JOBS)

bench: tools
	$(TCLSH) bin/edgestrike flows/bench.tcl -jobs '$(BENCH_JOBS)'

# The sizing study of dfxtp_1, outside CI. Its report, which names the run,
# is copied to samples/ to be committed; the picture stays in out/pictures
resize: tools
	$(TCLSH) bin/edgestrike flows/resize.tcl -jobs $(JOBS)
	cp $(RESIZE) samples/

# The no-hit measurement libraries of both netlists, outside CI; the flow
# copies them to samples/measure to be committed
nohit: tools
	$(TCLSH) bin/edgestrike flows/nohit.tcl -kind plain -jobs $(JOBS)
	$(TCLSH) bin/edgestrike flows/nohit.tcl -kind extracted -jobs $(JOBS)

# The full worst_q measurement variant, its derate files and its report,
# outside CI; the flow copies them to samples/ to be committed
worst-q: tools
	$(TCLSH) bin/edgestrike flows/worst_q.tcl -jobs $(JOBS)

# The worst_q bench at the unseen point of every grid cell, outside CI
worst-q-bench: tools
	$(TCLSH) bin/edgestrike flows/worst_bench.tcl -points all -jobs $(JOBS)

# The full SETU table of extracted dfxtp_1 at every kit constraint entry,
# outside CI; its report, which names the run and the method hash, is
# copied to samples/ to be committed
setu-full: tools
	$(TCLSH) bin/edgestrike flows/setu_full.tcl -jobs $(JOBS)
	cp $(SETUFULL) samples/

method:
	$(TCLSH) bin/edgestrike flows/method.tcl $(METHOD)

samples:
	@for file in $(NOHIT) $(RCX) $(WORSTQ) $(CLASSES) $(STUDY) $(SETU) $(CENTRE); do \
	    test -f $$file || { echo "make: $$file does not exist, run 'make lib' first" >&2; exit 1; }; \
	done
	cp $(NOHIT) $(RCX) $(WORSTQ) $(CLASSES) $(STUDY) $(SETU) $(CENTRE) samples/

clean:
	rm -rf out build

# ----------------------------------------------------------------------------
# Tool check
# ----------------------------------------------------------------------------
# Every tool of the README's table and the kit are checked before the first
# simulation, and each one missing is named with what supplies it.
tools:
	@NGSPICE='$(NGSPICE)' TCLSH='$(TCLSH)' PDK_ROOT='$(PDK_ROOT)' bin/tools
