#!/bin/sh
# Stand-in for xschem that spins until its CPU bound stops it
while :; do :; done
