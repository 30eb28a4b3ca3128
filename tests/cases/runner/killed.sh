#!/bin/sh
# ngspice stand-in that is killed by a signal before it prints anything
kill -KILL $$
