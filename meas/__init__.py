import os

# numpy's OpenBLAS starts a thread per core on import. No script here needs one, and parallel benches would oversubscribe the machine.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
