#!/bin/sh
# stands in for ngspice: fails as on a deck it cannot read
echo "Error: $2: cannot be parsed"
exit 1
