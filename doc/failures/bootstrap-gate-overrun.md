# Bootstrap gate running ahead of the top plate

With the bottom plate fed straight from in, bootstrap_stress at fast printed m_sample_vgs_max_track_v of 2.79 V, and 2.16 V for a step from 0.25 to 0.95 V inside the input range. Bottom reached vin within about 1 ns of the start of track, so the gate sat at vin plus the boost while the top plate still needed tens of nanoseconds to follow. The oxide at the out end of the inverted channel saw the whole difference for 15 to 30 ns in every conversion.

A 15 kOhm res_high_po in series with xbottom_in did not help. The floating boost pair has only tens of fF to ground, so its time constant stayed under 1 ns.

Bottom now carries a 200 fF cap_mim_m3_1 to vss and is fed through about 80 kOhm (res_high_po 0.35/86), which gives about 20 ns, slower than the top plate settles. m_sample_vgs_max_track_v fell to 1.99 V at fast, set by an edge, and to 1.83 V inside the input range, while settling still reaches 0.1 LSB within 0.21 us at slow.
