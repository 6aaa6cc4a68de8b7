ngspice's reset restores the deck temperature
=============================================

The trim search changes the trim code with ``alterparam``, which needs a
``reset`` to take effect, and it moves the temperature with ``option temp``.
A short test deck showed that ``reset`` puts the temperature back to the value
the deck started with, so a held-code measurement taken after a code change
would silently run at 27 C.

Fix
---
The search applies the temperature after every ``reset``, just before the
operating point. Each of its measurements sets code, source and temperature
in that order.
