# Comparator kickback

With 300 fF storage capacitors and nothing else on the latch inputs, the StrongARM kicked its own inputs by +0.5 V when the strobe rose and by -0.53 V when it fell. The negative swing opened the drain junction and the channel of the reset switch, so charge left the floating plates at every strobe and the stored offset drifted with the run of decisions.

Keep the latch inputs well anchored. The storage capacitors are 1.5 pF (32 um by 32 um) and each latch input has another 150 fF to vss, which holds the kick to about 0.11 V at tt and 0.2 V at ff_hot, with the plates reset near 0.65 V so that no junction opens. The 150 fF costs about 8 % of the gain into the latch.
