# Behavioural loop: the integrator requirements, the robustness study and the speed benchmark

.PHONY: requirements requirements-check robustness loop-benchmark

requirements:
	OMP_NUM_THREADS=1 $(PYTHON) -m lubeloop.requirements

# reruns the loop and fails when design/requirements.toml is not what it gives
requirements-check:
	OMP_NUM_THREADS=1 $(PYTHON) -m lubeloop.requirements --check

robustness:
	OMP_NUM_THREADS=1 $(PYTHON) -m lubeloop.robustness

# deltasigma 0.2.2 imports only beside numpy < 2 and scipy < 1.12, so it gets a venv of its own;
# when that install fails the benchmark says so and runs our loop alone
DELTASIGMA_VENV := build/deltasigma-venv

loop-benchmark:
	@mkdir -p build
	@if [ ! -x $(DELTASIGMA_VENV)/bin/python ]; then \
	    python3 -m venv $(DELTASIGMA_VENV) && \
	    $(DELTASIGMA_VENV)/bin/pip install -q --progress-bar off deltasigma==0.2.2 'numpy<2' 'scipy<1.12' 'matplotlib<3.8' \
	    || { echo "deltasigma: does not install, see the pip output above"; rm -rf $(DELTASIGMA_VENV); }; \
	fi
	if [ -x $(DELTASIGMA_VENV)/bin/python ]; then side="--deltasigma-python $(DELTASIGMA_VENV)/bin/python"; fi; \
	OMP_NUM_THREADS=1 $(PYTHON) benches/loop_benchmark.py $${side:-}
