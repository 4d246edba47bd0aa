#!/bin/sh
echo "vplus = 1.125"
echo "vminus = 0.675"
