# ==============================================================================
# __init__.py
# Brequa package root
# ==============================================================================
import os

# Hold BLAS to one thread before gdstk imports numpy, because OpenBLAS starts one thread per core
# at import and a build does no linear algebra. `/usr/bin/time brequa build
# tests/cases/diffpair_nlvt_w1_l0p5_nf2.toml`, median of 7 runs (8 cores, work tree on top of
# 058607b): 1.25 CPU-s in 0.33 s wall before, 0.34 CPU-s in 0.35 s wall with one thread.
for _variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_variable, "1")

__version__ = "0.1.0"
