#!/bin/sh
echo "error: $1:3: unknown key mn4.vt" >&2
exit 2
