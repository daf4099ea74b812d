# ----------------------------------------------------------------------------------------------
# Makefile: papcal targets, run from the project's root
# ----------------------------------------------------------------------------------------------
# Simulations go through `signoff sim` (the kit's corners and models); `make test` is what CI runs.
CORNER ?= tt
SC     := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
COSIM  := build/seq/papcal_seq_cosim.vvp

include syn/seq.mk

.PHONY: sim wake test cosim tcl-test signoff layout model offset-hist pump-params model-params plots

# The whole-circuit benches simulate the synthesised sequencer in ngspice's d_cosim (Icarus).
$(COSIM): $(SEQ_GL) benches/cosim/papcal_seq_cosim.v
	iverilog -g2012 -gspecify -o $@ benches/cosim/papcal_seq_cosim.v $(SEQ_GL) \
	  $(SC)/verilog/sg13g2_stdcell.v $(SC)/verilog/sg13g2_udp.v 2> build/seq/cosim.log \
	  || { grep -iv warn build/seq/cosim.log; exit 1; }

cosim: $(COSIM)

# whole slicer: wake, calibration, PRBS7 at +-10 mV, 500 MHz
sim: $(COSIM)
	signoff sim signoff/papcal.toml errors --corner $(CORNER)

# PD falls, calibration runs, READY rises (and two refreshes)
wake: $(COSIM)
	signoff sim signoff/papcal.toml wake --corner $(CORNER)

tcl-test:
	tclsh tests/all.tcl

# everything CI runs: the Tcl measurement scripts' tests, the sequencer's bench, the model's
# bench and offset record with the pump's corners beside them, and sign-off
# (SIGNOFF OPEN is the verdict while rows stay in signoff/pending; SIGNOFF FAIL fails the target)
test: $(COSIM) layout
	tclsh tests/all.tcl
	bash tests/seq/run.sh
	$(MAKE) -j3 -O model offset-hist pump-params
	signoff run signoff/papcal_core.toml
	signoff run signoff/papcal.toml
	@echo "== signoff/pending (not met yet, or not built yet)"
	@grep -vE '^\s*(#|$$)' signoff/pending

# the drawn core: GDS into build/ (never committed), then the project's LU.b and M1.e/M2.e measure
layout:
	@mkdir -p build
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/papcal_core.py -rd out=build/papcal_core.gds
	$${PYTHON_EXE:-python3} layout/rules.py build/papcal_core.gds

# ---- real-number model (model/): outputs in build/model/, plots in doc/
MODEL_SV := model/papcal_model.sv rtl/papcal_seq.sv rtl/papcal_cg.sv
MB       := build/model

$(MB)/%.vvp: model/%.sv $(MODEL_SV)
	@mkdir -p $(MB)
	iverilog -g2012 -o $@ $< $(MODEL_SV)

# lint, the self-checking bench at each corner, and the parameter file's faults (each fatal)
model: $(MB)/tb_papcal_model.vvp $(MB)/tb_model_cal.vvp
	verilator --lint-only -Wall --timing --top-module papcal_model $(MODEL_SV)
	sed '/^noise_mv/d' model/params/tt.txt > $(MB)/bad_missing.txt
	sed 's/^noise_mv = .*/noise_mv = 10x/' model/params/tt.txt > $(MB)/bad_value.txt
	sed '$$a vdd 1.2' model/params/tt.txt > $(MB)/bad_line.txt
	sed '$$a cm_gian = 10' model/params/tt.txt > $(MB)/bad_name.txt
	sed '$$a vdd = 1.2' model/params/tt.txt > $(MB)/bad_twice.txt
	@n=0; \
	bench() { log=$(MB)/tb_$$1.log; \
	  vvp -n $(MB)/tb_papcal_model.vvp +params=model/params/$$1.txt +seed=1 > $$log 2>&1; rc=$$?; \
	  grep '^FAIL' $$log; f=$$(sed -n 's/^failures = \([0-9][0-9]*\)$$/\1/p' $$log); \
	  if [ -z "$$f" ] || [ $$rc -ne 0 -a "$$f" = 0 ]; then echo "$$1: the bench did not run to its end ($$log)"; f=1; fi; \
	  echo "$$1: $$(sed -n 's/^checks = //p' $$log) checks, $$f failed"; n=$$((n + f)); }; \
	fault() { name=$$1; log=$(MB)/fault_$$1.log; text=$$2; shift 2; \
	  if vvp -n $(MB)/tb_model_cal.vvp "$$@" > $$log 2>&1 || ! grep -qF -- "$$text" $$log; then \
	    echo "FAIL parameter fault $$name: no fatal \"$$text\" ($$log)"; n=$$((n + 1)); fi; }; \
	bench tt; bench ss; bench ff; \
	fault no_file "cannot open" +params=$(MB)/none.txt +seed=1; \
	fault missing "no parameter noise_mv" +params=$(MB)/bad_missing.txt +seed=1; \
	fault value "noise_mv = 10x" +params=$(MB)/bad_value.txt +seed=1; \
	fault line "vdd 1.2" +params=$(MB)/bad_line.txt +seed=1; \
	fault name "unknown parameter cm_gian" +params=$(MB)/bad_name.txt +seed=1; \
	fault twice "vdd given twice" +params=$(MB)/bad_twice.txt +seed=1; \
	fault no_seed "no +seed" +params=model/params/tt.txt; \
	fault seed "+seed=x is not" +params=model/params/tt.txt +seed=x; \
	fault bench_mv "+os_bench_mv=1y is not" +params=model/params/tt.txt +seed=1 +os_bench_mv=1y; \
	echo "failures = $$n"; [ $$n -eq 0 ]

# 1000 dies a corner (raw offsets from sigma_raw_mv, fixed seeds), then 1 ms of refreshes at ff
# with 4 mV less than the model's range in the short (a well near VLO, as model_drift), the
# clock stopped and running
offset-hist: $(MB)/tb_offset_hist.vvp $(MB)/tb_record.vvp
	@command -v gnuplot >/dev/null || { echo "gnuplot not found (apt-get install gnuplot-nox)"; exit 1; }
	@for c in tt ss ff; do \
	  vvp -n $(MB)/tb_offset_hist.vvp +params=model/params/$$c.txt +seed=1 +raw_seed=1 +dies=1000 \
	    +out=$(MB)/offset_hist_$$c.dat > $(MB)/offset_hist_$$c.log 2>&1 \
	    && grep -q '^cal_err_dies = ' $(MB)/offset_hist_$$c.log \
	    || { cat $(MB)/offset_hist_$$c.log; exit 1; }; \
	  sed -n "s/^\([a-z_]* = .*\)/$$c \1/p" $(MB)/offset_hist_$$c.log; \
	  gnuplot -e "dat='$(MB)/offset_hist_$$c.dat'; out='doc/offset_hist_$$c.png'; corner='$$c'" \
	    model/offset_hist.gp || exit 1; \
	done
	@for m in stop run; do \
	  vvp -n $(MB)/tb_record.vvp +params=model/params/ff.txt +seed=1 +clk_idle=$$m \
	    +out=$(MB)/record_ff_$$m.dat > $(MB)/record_ff_$$m.log 2>&1 \
	    && grep -q '^cal_err = ' $(MB)/record_ff_$$m.log \
	    || { cat $(MB)/record_ff_$$m.log; exit 1; }; \
	  sed -n "s/^\([a-z_]* = .*\)/record_$$m \1/p" $(MB)/record_ff_$$m.log; \
	done
	gnuplot -e "stop='$(MB)/record_ff_stop.dat'; run='$(MB)/record_ff_run.dat'; out='doc/record_ff.png'" model/record.gp

# The pump bench at each corner, no mismatch, the three at once: build/model/pump_CORNER.txt,
# which the model and agree benches read (the spec's "pump step from block benches at each corner").
pump-params:
	@mkdir -p $(MB); for c in tt ss ff; do \
	  rm -rf $(MB)/pump_run_$$c $(MB)/pump_$$c.txt; \
	  signoff sim signoff/papcal.toml pump --corner $$c --samples 0 -j 1 --out $(MB)/pump_run_$$c \
	    > $(MB)/pump_run_$$c.log 2>&1 & \
	done; wait; for c in tt ss ff; do \
	  f=$$(find $(MB)/pump_run_$$c -name pump.txt | head -1); \
	  [ -n "$$f" ] || { tail -5 $(MB)/pump_run_$$c.log; echo "pump-params: no pump.txt at $$c"; exit 1; }; \
	  cp $$f $(MB)/pump_$$c.txt; echo "pump-params: $(MB)/pump_$$c.txt"; \
	done

# model/params/CORNER.txt from the model bench's block benches at each corner, no mismatch
# (the model bench's params.txt), with sigma_raw_mv for offset-hist: the transistors' 30 seeds,
# from the run named in SIGMA_RUN. Generated files, committed.
SIGMA_tt  ?=
SIGMA_ss  ?=
SIGMA_ff  ?=
SIGMA_RUN ?=
model-params: pump-params
	@mkdir -p $(MB); for cs in tt:$(SIGMA_tt) ss:$(SIGMA_ss) ff:$(SIGMA_ff); do \
	  c=$${cs%%:*}; s=$${cs#*:}; \
	  [ -n "$$s" ] && [ -n "$(SIGMA_RUN)" ] || { echo "model-params: set SIGMA_$$c and SIGMA_RUN"; exit 1; }; \
	  signoff sim signoff/papcal.toml model --corner $$c --samples 0 -j 1 --out $(MB)/params_$$c \
	    > $(MB)/params_$$c.log 2>&1 || { tail -5 $(MB)/params_$$c.log; exit 1; }; \
	  f=$$(find $(MB)/params_$$c -name params.txt | head -1); [ -n "$$f" ] || { echo "no params.txt at $$c"; exit 1; }; \
	  { echo "# $$c.txt: generated by make model-params (Makefile) from the model bench's block benches"; \
	    echo "# at $$c, no mismatch ($$f); sigma_raw_mv from $(SIGMA_RUN)."; \
	    grep -v '^#' $$f; echo "sigma_raw_mv = $$s"; } > model/params/$$c.txt; \
	done

# The datasheet's plots from named runs (generated, committed): CSV is a sign-off run's
# spec/values.csv, WAKE one agree run's folder (its wake record, parameters and figures), RUN
# names the runs on the plots.
CSV  ?=
WAKE ?=
RUN  ?=
plots:
	@[ -f "$(CSV)" ] && [ -f "$(WAKE)/wake/wake.dat" ] && [ -n "$(RUN)" ] || { echo "plots: set CSV, WAKE and RUN"; exit 1; }
	gnuplot -e "csv='$(CSV)'; run='$(RUN)'; out='doc/corners.png'" doc/plots/corners.gp
	s=$$(awk '/^sens_dw_/{split($$1,a,"_"); d[a[3]]=$$3} /^sens_mv_/{split($$1,a,"_"); m[a[3]]=$$3} \
	  END{for(k in d){if(d[k]+0==-0.05)lo=m[k]; if(d[k]+0==0.05)hi=m[k]}; print (hi-lo)/0.1}' $(WAKE)/params.txt); \
	os=$$(sed -n 's/^offset_raw_mv = //p' $(WAKE)/command.log); tran=$$(sed -n 's/^offset_tran_mv = //p' $(WAKE)/command.log); \
	vdd=$$(sed -n 's/^vdd = //p' $(WAKE)/params.txt); \
	[ -n "$$s" ] && [ -n "$$os" ] && [ -n "$$tran" ] && [ -n "$$vdd" ] || { echo "plots: $(WAKE) lacks its figures"; exit 1; }; \
	gnuplot -e "dat='$(WAKE)/wake/wake.dat'; s=$$s; os=$$os; tran=$$tran; vdd=$$vdd; run='$(RUN)'; out='doc/wake.png'" doc/plots/wake.gp
