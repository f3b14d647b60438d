# The datasheet's curves: benches/plots/plots.tcl runs the simulations behind them (run
# folders under build/plots, one thread each) and draws them with gnuplot (benches/plots/*.gp)
# into docs/. Included by the project Makefile.
#   make plots     response.png (model .ac and transistor tones at the three corners),
#                  fc_temperature.png, fc_load.png (model, DR-2), noise.png, wakeup.png,
#                  hd3_amplitude.png (from make model-linearity's table, made when missing)
# PLOTS_CONFIG picks the configuration (it must hold the model bench and load gm_va);
# PLOTS_RUNS a whole signoff run's folder whose tempco figures are taken instead of a rerun
# (default: the one `make test` leaves, when it holds them).

PLOTS_CONFIG ?= signoff/tunella.toml
PLOTS_RUNS ?= build/signoff/$(basename $(notdir $(PLOTS_CONFIG)))
PLOTS_LINEARITY := build/model_records/linearity/linearity.txt

.PHONY: plots plots-deps

# gnuplot (Debian's gnuplot-nox), installed when missing.
plots-deps:
	@command -v gnuplot >/dev/null || { DEBIAN_FRONTEND=noninteractive apt-get install -y --no-install-recommends gnuplot-nox || \
	    { apt-get update && DEBIAN_FRONTEND=noninteractive apt-get install -y --no-install-recommends gnuplot-nox; }; }
	@command -v gnuplot >/dev/null || { echo "gnuplot is not on the path" >&2; exit 1; }

$(PLOTS_LINEARITY):
	$(MAKE) model-linearity MODEL_CONFIG=$(PLOTS_CONFIG)
	@test -s $@ || { echo "make model-linearity wrote no $@" >&2; exit 1; }

plots: deps netlist layout seq model plots-deps $(PLOTS_LINEARITY)
	tclsh benches/plots/plots.tcl config=$(PLOTS_CONFIG) runs=$(PLOTS_RUNS) linearity=$(PLOTS_LINEARITY)
