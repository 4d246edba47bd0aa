#!/bin/sh
# stands in for ngspice -p: echoes what it is sent, and answers "tran" with an error as ngspice does
while read -r line; do
    case "$line" in
        quit) exit 0 ;;
        echo\ *) echo "${line#echo }" ;;
        tran*) echo "Error: $line" ;;
        *) echo "ngspice -> $line" ;;
    esac
done
