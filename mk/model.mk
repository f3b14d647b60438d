# The Verilog-A model: gm_va (model/gm_va.va) built by OpenVAF into build/gm_va.osdi, which
# the configuration loads through [spice] osdi. Included by the project Makefile.
#   make model              the OSDI model
#   make model-linearity    HD3 and IM3 of the model biquad against input amplitude, 1 ms records
#   make model-spectrum     a 2^16-point output spectrum of the model biquad with seeded noise,
#                           its DR beside the model's and the transistors' .noise
# The two long records (model/records.tcl) are not part of CI; each first runs the model bench
# at tt through signoff (its parameters), writes its tables under build/model_records and its
# plot into docs/; their results are recorded in docs/model.md. MODEL_CONFIG picks another
# configuration (default signoff/tunella.toml).

MODEL_CONFIG ?= signoff/tunella.toml

.PHONY: model model-linearity model-spectrum model-plot-deps

model: build/gm_va.osdi

build/gm_va.osdi: model/gm_va.va
	@mkdir -p build
	openvaf model/gm_va.va -o $@ > build/gm_va.openvaf.log 2>&1 || { cat build/gm_va.openvaf.log >&2; rm -f $@; exit 1; }
	@test -s $@ || { echo "openvaf wrote no $@ (see build/gm_va.openvaf.log)" >&2; exit 1; }

# gnuplot draws the records' plots (Debian's gnuplot-nox), installed when missing.
model-plot-deps:
	@command -v gnuplot >/dev/null || { DEBIAN_FRONTEND=noninteractive apt-get install -y --no-install-recommends gnuplot-nox || \
	    { apt-get update && DEBIAN_FRONTEND=noninteractive apt-get install -y --no-install-recommends gnuplot-nox; }; }
	@command -v gnuplot >/dev/null || { echo "gnuplot is not on the path" >&2; exit 1; }

model-linearity model-spectrum: model-%: deps netlist layout seq model model-plot-deps
	tclsh model/records.tcl $* config=$(MODEL_CONFIG)
