#!/bin/sh
echo "Error: unknown subckt: xq"
exit 1
