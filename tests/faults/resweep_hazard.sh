#!/bin/sh
# Sweep one hazard pair of sg13g2_nand3_1 again at the fastest condition with this copy's own sources.
set -e
PYTHONPATH=. exec "${UGLI_PYTHON:-python3}" -m ugli.cli sweep --cell sg13g2_nand3_1 --event Ar_Bf_C1 --condition 18.6,1 --jobs "${UGLI_JOBS:-2}"
