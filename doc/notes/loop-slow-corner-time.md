# Loop bench past its time limit at the slow corner

In the CI run, both loop runs at the slow corner had not finished after the bench's 60-minute limit, while the tt and fast runs took 15 to 17 minutes each.

Cause: at the slow corner the 709-transistor deck takes several times more CPU a simulated nanosecond than at tt (over 55 CPU minutes without finishing, against 12.8 at tt).

Status: not fixed. The rows at the slow corner stay open. The specification's fallback for a loop that takes over 30 minutes a corner (a behavioural settling run fitted to the blocks at that corner, plus ten reference cycles on transistors started in lock) is to be built for the slow corner, and the counter (231 transistors) is the first place to look for a cheaper deck.
