* ----------------------------------------------------------------------------
* release.inc: the dark point as a tester reaches it
* ----------------------------------------------------------------------------
* Included by every whole-front-end deck just before its own control
* section, which begins at the line "echo dark pass". The run starts from
* the operating point with test_en high, where each restore loop is parked
* and its sink gate tied to the replica, releases test_en at 1 us and lets
* the loops settle in the dark; its last point starts the deck again from
* "echo dark pass" on (failure note 24). Solved directly, the dark point
* fails gmin and source stepping at some corners (failure note 47).
*
* The deck sets params test and test_end and the source vscale, which
* scales the ambient. release_deck names the deck that continuation.py
* reads, run.sp unless the deck's own earlier control section sets it. A
* deck that the sign-off command does not write names the project's root
* there too, by setcs ROOT (shell lines read variables case-sensitively).
.control
if $?release_deck
else
  set release_deck = run.sp
end
alterparam test=1
alterparam test_end=1u
reset
alter vscale dc=0
tran 5u 50u 0 0.5u
set filetype=ascii
write release.raw all
shell python3 $ROOT/onarx/continuation.py $release_deck release.raw release
source dark_pass.sp
quit
.endc
