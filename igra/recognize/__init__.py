"""Recognition of a cell from its transistors: network, supplies, components, switch-level model, behaviour."""
