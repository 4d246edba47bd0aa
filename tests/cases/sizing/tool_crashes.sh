#!/bin/sh
echo "Segmentation fault" >&2
exit 139
