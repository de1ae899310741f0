# ctrl: a forced band's start had no retry

## What failed
In the logic bench at N = 16 with the band forced to 8 (CONTROL = 0x0A), the loop locked, standby was set and
released, and fb started 1.6 us after the release, as a slow restart of the bias at N = 8 allows. The
sequencer reached ACQUIRE 1.0 us after the release, its first lock window timed out, and it went straight to
ERROR, where it stayed. With fb never starting, error rose 86 cycles after the release, with no retry. A late
ring with the search enabled already retried and locked.

## Cause
The single retry was taken only in the search's count state. A forced band has no count before the pump is
released, so the first lock window is the first place where a ring that has not started yet shows, and a
time-out there was treated as a stopped ring.

## Fix
A time-out in the first lock window after LOAD goes back to the bias wait once, with the pump off, and only a
second one raises error. The retry is given back once a lock window has counted fb. The logic bench now
locks after one retry with no error (488 cycles from the release, two pump releases) and raises error after
the second bias wait when fb never starts (171 cycles). The fault logic_forced_retry_spent plants the old
behaviour and the logic bench catches it.
