#!/bin/sh
echo "error: vplus 1.91 V is above vdd" >&2
exit 1
