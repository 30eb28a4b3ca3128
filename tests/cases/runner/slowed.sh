#!/bin/sh
# ngspice stand-in that waits before running the real one, so two runs overlap
sleep 2
exec "$LACET_REAL_NGSPICE" "$@"
