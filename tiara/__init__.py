"""tiara-pairs: matched-device primitives and micropower op-amps on SKY130."""
