"""Sizing and layout of SAR ADC sampling front ends."""

import os

# Keep the BLAS library to one thread before numpy loads. The matrices of the sizing are
# small, and its searches already fork one worker a core, so BLAS threads only spin.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

__version__ = "0.1.0"
