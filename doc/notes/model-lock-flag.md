# model lock flag

## 1. Failure

The lock check of the model failed in every lock run, with phase errors of 10 to 900 ns reported as errors "while locked" during the band search, and the logic bench saw a lock during a band search that failed.

## 2. Cause

The model took miss_arm as the lock flag, since the two are the same signal by the logic's port list. The logic drives miss_arm from locked or the fb-domain reference-loss flag, so that the detector stays armed while the reference is stopped and locked is cleared. A reference-loss flag raised during the band search then armed the detector, and the model read it as a lock.

## 3. Fix

The model reads the flag behind STATUS bit 0 (locked) inside the logic, and miss_arm goes only to the detector. The lock check and the bench's lock timing then follow the lock that software reads.
