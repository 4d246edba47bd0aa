#!/bin/sh
# stand-in generator: 8 sites, 11 when MN1 is 900 nm long, 15 when it is 2000 nm long
out=$2
mkdir -p "$out/lef"
size=3.680
case "$*" in *mn1.length=900*) size=5.060 ;; *mn1.length=2000*) size=6.900 ;; esac
printf 'MACRO fostr__schmitt_inv_1\n  SIZE %s BY 2.720 ;\nEND fostr__schmitt_inv_1\n' "$size" > "$out/lef/fostr__schmitt_inv_1.lef"
