#!/bin/sh
echo "fostr-layout: MP3 too wide for the Y contact below it" >&2
exit 1
