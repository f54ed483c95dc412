* Bench clamp across R for the cp_filter benches, dead within 0.5 V and at most 1 A past it
* It keeps the operating-point search off stray states with VMULT volts outside the rails and up to
* 0.6 A in forward-biased junctions. At most 1 mA did not: sample 14 of cpf_dc at tt settled at
* VMULT = 3.75 V with 0.53 A from VDD. The post scripts fail a point where it would conduct
* (CLAMP_V in benches/prediction_post.py); it has no conductance in AC at a valid point.
bclamp vmult vctrl i = 1 * (tanh(20 * max(v(vmult, vctrl) - 0.5, 0)) + tanh(20 * min(v(vmult, vctrl) + 0.5, 0)))
