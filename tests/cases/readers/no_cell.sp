* Nothing but a comment: no .subckt.
