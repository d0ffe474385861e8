# conv read gm/I from the wrong state

**Seen.** The first conv run at tt printed gm/I of the Gm device as 2.85 /V.

**Cause.** It was read at the operating point before the transient. There the limiter sits self-biased at its trip point, both quad gates are near mid-supply, the quad source falls and the Gm device is in triode. That state never occurs while the LO runs.

**Fix.** conv saves gm, Id and Vdsat of the Gm devices and the sinks during the transient and takes gm/I, the Gm drain margin and the sink headroom over the Fourier window. It now reads 16.4 /V at tt (signoff run of the schematic netlists).
