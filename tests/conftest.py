import os

# Keep numpy to one BLAS thread in this process and in the post scripts it
# starts, because the suite shares the machine with simulations.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")
