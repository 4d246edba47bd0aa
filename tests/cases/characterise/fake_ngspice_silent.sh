#!/bin/sh
# stands in for ngspice: runs, prints no figure and succeeds
echo "Circuit: $(head -n 1 "$2")"
