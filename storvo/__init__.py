import os

# One BLAS thread a process: the loop batches are small, and CI runs many model processes beside the
# ngspice runs, where BLAS worker threads only add CPU time.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
