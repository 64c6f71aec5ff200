#!/bin/sh
echo "Transient analysis time = 0.5"
echo "Transient timepoints = 200008"
exit 0
