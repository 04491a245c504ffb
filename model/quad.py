"""Johnson divide-by-4 with its enable synchroniser."""


class Quad:
    """I and Q from the DCO's ph0 edges, gated by quad_en.

    At each DCO rising edge: s2 <- s1, s1 <- en (two flops on the DCO clock);
    (i, q) <- (not q, i) while s2 is high or a pulse is under way, so the
    divider stops only in state (0, 0) and the enable acts between whole pulses.
    """

    def __init__(self):
        self.i = self.q = 0
        self.s1 = self.s2 = 0
        self.i_rises = []           # times of the rising edges of I
        self.i_falls = []
        self.q_rises = []
        self.q_falls = []

    def feed(self, edges, en):
        """Clock the divider with DCO edges while quad_en holds the value en."""
        for t in edges:
            running = self.s2 or self.i or self.q
            self.s2, self.s1 = self.s1, en
            if not running:
                continue
            i, q = 1 - self.q, self.i
            if i and not self.i:
                self.i_rises.append(t)
            if self.i and not i:
                self.i_falls.append(t)
            if q and not self.q:
                self.q_rises.append(t)
            if self.q and not q:
                self.q_falls.append(t)
            self.i, self.q = i, q
