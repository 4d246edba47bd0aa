#!/bin/sh
# stands in for ngspice: prints the deck's title and the folder it runs in
echo "$(head -n 1 "$2") in $(basename "$PWD")"
