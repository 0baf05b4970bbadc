# Output-stage trial

The files here are a trial, never a product netlist. `trial_netlist.py` copies the top cell and the mirror from spice/ into scora_trial.spice and adds ideal elements: the output bases and segments on gate lines held to VDD by 1 uF and tied to GATE and G[3:0] by 1 MOhm, an ideal 1 uF from the VCAS line to VDD or VSS, and switches that move the cascode and source wells onto their own sources. psrr_trial.sp runs the psrr bench on eight variants in one deck and prints the output current at 1 MHz of each.

    python3 records/output-stage/trial_netlist.py vcasf
    signoff sim records/output-stage/trial.toml psrr_gate --corner typical --schematic --out DIR

Pass `vcas` instead of `vcasf` for a mirror that has no filtered cascode line. The results are in doc/notes/output-stage.md.
