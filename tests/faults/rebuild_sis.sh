#!/bin/sh
# Rebuild the SIS Liberty from this copy's own sources, reusing the copied result cache.
set -e
PYTHONPATH=. exec "${UGLI_PYTHON:-python3}" -m ugli.cli sis --jobs "${UGLI_JOBS:-2}"
