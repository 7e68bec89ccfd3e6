# Untrimmed spread at 1 mA and trimmed drift at 1.6 V, 85 C

## What was seen
After the sizes of ea-offset.md, 10 of 60 trim samples still left the 5 % window at code 0, mostly at 1.6 V and 85 C, and the trimmed error of those that ran reached 2.1 % (fast, sample 6) against 1.5 %. Without mismatch the same bench gives 0.74 % untrimmed and 0.24 % trimmed at tt.

## Cause
At 1 mA the copy of MSP runs at its ceiling, so the folding sinks carry several uA of dynamic current while the input pair had only its static 50 nA and a 1 uA dynamic tail. The mismatch of the dynamic sinks and of the mirror loads was then referred to the input through a current ratio of 4 to 8. That current also moves with supply and temperature, so the offset does not stay where the trim put it.

## Fix, and the attempts recorded
1. Static sinks 6u/16u, dynamic sinks at L = 4u: 10 of 60 samples outside 5 % at code 0 (full sign-off run).
2. The dynamic tail takes four times the copy, with a 5 uA ceiling, and each sink six times, so the cascodes keep four times the copy and the input pair carries twice the copy. At tt, 8 samples gave 0.90 to 2.67 % untrimmed and 0.57 to 1.42 % trimmed (`signoff sim` of the trim bench).
3. At the fast corner the point at 1.6 V and 85 C still sat 2.4 % above the trim point without any mismatch. There the dynamic current of about 14 uA a side pulled the mirror input down to 0.30 V, and the NMOS cascode on that side had 64 mV across it. The NMOS cascodes are now 32u/1u and the mirror loads 8u/2u. The same point without mismatch then gave 0.13 % trimmed at fast, and the V1 margin at tt, 10 mA rose from 63 to 69 deg.

## Later
Attempt 2 never gave the pair twice the copy. The tail's ceiling XMcl, with its gate on VBN, held the dynamic tail to 2.4 uA at tt, and the pair carried about the copy a side. The ceiling is gone and the pair is larger since, see offset-budget.md.
