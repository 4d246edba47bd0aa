#!/bin/sh
echo "vplus = 1.125"
