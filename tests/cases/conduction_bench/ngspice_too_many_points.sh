#!/bin/sh
echo "Transient analysis time = 0.5"
echo "Transient timepoints = 210001"
exit 0
