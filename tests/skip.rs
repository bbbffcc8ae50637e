use borlet::error::Error;
use borlet::skip::Skipped;

#[test]
fn each_stage_counts_its_skips_and_keeps_its_first_message() {
    let mut skipped = Skipped::default();
    assert!(skipped.is_empty());
    assert_eq!(skipped.describe(), "none skipped");
    skipped.count("tails", &Error("vgs 2.1 V lies outside the table".into()));
    skipped.count("input pairs", &Error("L = 9 um lies outside the table".into()));
    skipped.count("tails", &Error("vgs 2.3 V lies outside the table".into()));
    assert_eq!(skipped.total(), 3);
    assert_eq!(
        skipped.describe(),
        "1 input pairs skipped for an error (first: L = 9 um lies outside the table); \
         2 tails skipped for an error (first: vgs 2.1 V lies outside the table)"
    );
}

#[test]
fn a_search_of_errors_alone_stops_with_them() {
    let mut skipped = Skipped::default();
    skipped.count("OTAs", &Error("no operating point".into()));
    let error = skipped.only_errors::<()>("ota").unwrap_err().0;
    assert_eq!(
        error,
        "ota: every candidate failed for an error, none for a shortfall: \
         1 OTAs skipped for an error (first: no operating point)"
    );
}

// Counts split at every place and joined give the counts of the whole, in either order of the errors
#[test]
fn joined_counts_add_and_the_first_message_stays_first() {
    let errors = [
        ("tails", "vgs 2.1 V lies outside the table"),
        ("input pairs", "L = 9 um lies outside the table"),
        ("tails", "vgs 2.3 V lies outside the table"),
        ("input pairs", "L = 8 um lies outside the table"),
    ];
    let reversed: Vec<_> = errors.iter().rev().copied().collect();
    for order in [errors.to_vec(), reversed] {
        let counted = |part: &[(&str, &str)]| {
            let mut skipped = Skipped::default();
            for (stage, message) in part {
                skipped.count(stage, &Error(message.to_string()));
            }
            skipped
        };
        let whole = counted(&order);
        for split in 0..=order.len() {
            let mut joined = counted(&order[..split]);
            joined.join(&counted(&order[split..]));
            assert_eq!(joined, whole, "split at {}", split);
        }
        assert!(whole.describe().contains(&format!("(first: {})", order[0].1)));
    }
}
