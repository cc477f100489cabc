Mismatch of the PTAT share
==========================

The DAC run over 16 samples at typical gave a mean step from 202 to 222 uV between samples (sigma 2.2%) and a largest step of 249 uV against 250 uV.
The spread came from the PTAT share: MNS copies MNQ, and at W 2 L 10 in weak inversion each has about 4.9% of current mismatch, so the share of about half the reference moved by 3.5% of the step.
MNQ and MNS are now W 10 L 20 and MNS is W 17 for the larger reference current, the per-sample step has a sigma of 0.9%, and the largest step over the 16 samples is 228 uV.
A W 1 copy of the mirror for the PTAT share, tried to cut the gate area on VG, raised the step by 15% and the drift to 2.3%, because the narrow devices do not track the W 4.5 mirror unit; the copy stays at W 2.
