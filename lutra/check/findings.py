"""Findings"""

from dataclasses import dataclass


@dataclass
class Finding:
    check: str
    subject: str
    x: float
    y: float
    text: str

    def line(self, cell):
        return f"{cell} {self.check} {self.subject} at ({self.x:.3f}, {self.y:.3f}) um: {self.text}"
