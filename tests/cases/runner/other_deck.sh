#!/bin/sh
# ngspice stand-in that runs a deck of its own in place of the one it was given
exec "$LACET_REAL_NGSPICE" -b "$LACET_OTHER_DECK"
