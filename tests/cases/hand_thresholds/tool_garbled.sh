#!/bin/sh
echo "vplus = 1.125"
echo "vminus = about 0.7"
