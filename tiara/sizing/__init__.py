"""Op-amp sizing from gm/Id tables."""
