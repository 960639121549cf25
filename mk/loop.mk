# Behavioural loop: the integrator requirements, the robustness study and the speed benchmark

.PHONY: requirements requirements-check robustness loop-benchmark

requirements:
	OMP_NUM_THREADS=1 $(PYTHON) -m lubeloop.requirements

# reruns the loop and fails when design/requirements.toml is not what it gives
requirements-check:
	OMP_NUM_THREADS=1 $(PYTHON) -m lubeloop.requirements --check

robustness:
	OMP_NUM_THREADS=1 $(PYTHON) -m lubeloop.robustness

# deltasigma 0.2.2 imports only beside numpy < 2 and scipy < 1.12, so it gets a venv of its own.
# It imports numpy.distutils, which numpy has only up to Python 3.11, and past 3.12 pip spends
# minutes on a source build of scipy that fails. The venv is therefore made from the Python that
# .ci/run takes, a newer one is refused at once, and every package but deltasigma (an sdist only)
# must come as a wheel. numpy.distutils also imports distutils.msvccompiler, which setuptools 74
# dropped, so setuptools is held below 74. When the install fails the benchmark says so and runs
# our loop alone.
DELTASIGMA_VENV := build/deltasigma-venv
DELTASIGMA_PYTHON ?= $(shell command -v python3.11 || command -v python3)

loop-benchmark:
	@mkdir -p build
	@if [ ! -x $(DELTASIGMA_VENV)/bin/python ]; then \
	    if ! "$(DELTASIGMA_PYTHON)" -c 'import sys; sys.exit(sys.version_info[:2] > (3, 11))' 2>/dev/null; then \
	        echo "deltasigma: not installed, DELTASIGMA_PYTHON ($(DELTASIGMA_PYTHON)) does not run as Python 3.11 or older, which deltasigma needs for numpy.distutils"; \
	    else \
	        "$(DELTASIGMA_PYTHON)" -m venv $(DELTASIGMA_VENV) && \
	        $(DELTASIGMA_VENV)/bin/pip install -q --progress-bar off --only-binary :all: --no-binary deltasigma \
	            deltasigma==0.2.2 'numpy<2' 'scipy<1.12' 'matplotlib<3.8' 'setuptools<74' \
	        || { echo "deltasigma: does not install in $(DELTASIGMA_PYTHON), see the pip output above"; rm -rf $(DELTASIGMA_VENV); }; \
	    fi; \
	fi
	if [ -x $(DELTASIGMA_VENV)/bin/python ]; then side="--deltasigma-python $(DELTASIGMA_VENV)/bin/python"; fi; \
	OMP_NUM_THREADS=1 $(PYTHON) benches/loop_benchmark.py $${side:-}
