# Model bench: a node named error stopped the run

## What failed

The first cold-start run of the behavioural deck was reported as an ngspice failure, although the transient had finished. The log check had matched the line `error 0` in the operating-point listing.

## Cause

The analog copy of ctrl's error output was a node called error, and the bench fails on any log line that starts with the word error.

## Fix

The analog copies of ctrl's flags are named lock_flag, error_flag, bypass_flag and standby_flag.
