# vlnggen library name

The first cosim build produced no sequencer_cosim.so. vlnggen names the library after the first source whose name ends in ".v", and with only .sv sources it wrote a hidden file named ".so" in its working directory.

The cosim target now runs vlnggen in a clean directory of its own (build/cosim/sequencer_cosim.work), checks that ".so" exists and moves it to build/cosim/sequencer_cosim.so. vlnggen also refuses to run where an inputs.h is present, which the clean directory avoids.

As built: [sequencer](sequencer.md).
