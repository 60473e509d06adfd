"""One reader per format (Liberty, GDS, the template data exported by the retargeter)."""
