//! Pins: every signal pin's li1 holds an access square centred on an li1 x track (its y is on a
//! track already), where the router drops its mcon.
use super::cell::{Builder, RectVars};
use super::INF;

impl<'a> Builder<'a> {
    pub(super) fn access(&mut self, rect: RectVars, pin: &str) {
        let d = self.d.clone();
        let a = self.m.int(format!("pin[{pin}].xtrack"), 0, self.wmax / d.li_x_pitch + 1);
        self.m.add("pin track", vec![(a, d.li_x_pitch), (rect.l, -1)], d.li1 / 2 - d.li_x_off, INF, vec![]);
        self.m.add("pin track", vec![(rect.r, 1), (a, -d.li_x_pitch)], d.li_x_off + d.li1 / 2, INF, vec![]);
        self.v.pin_track.insert(pin.to_string(), a);
    }
}
